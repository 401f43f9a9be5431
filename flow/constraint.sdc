# Sequencer constraints

current_design wake_seq

# Port budgets count from the registers' mean clock arrival (at_mean_arrival).
source /opt/signoff/sdc.tcl

# clock
create_clock -name ck4 -period 1.6 [get_ports ck4]
# ck4 is divided from the LC tank, so jitter is small; 0.2 ns covers the divider's edge spread.
set_clock_uncertainty -setup 0.2 [get_clocks ck4]
set_clock_uncertainty -hold 0.05 [get_clocks ck4]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# electrical
set_max_fanout 8 [current_design]
# ck4 from the divider's TSPC stage
set_input_transition 0.1 [get_ports ck4]
# det from the comparator's latch, pd from the bias logic
set_input_transition 0.2 [get_ports {det pd}]
# ready: sg13g2_buf_1 (gate enable) 2.7 fF, sg13g2_buf_2 (READY pin) 3.1 fF, 3 fF of wire
set_load 0.010 [get_ports ready]

set outside [at_mean_arrival ck4]

# ready to the clock gate
# Max: buf_1 0.15 ns, ICG setup 0.15 ns, wire 0.1 ns, and 0.3 ns of this block's tree latency,
# which the gate's own ck4 pin does not see. Min 0: buf_1's shortest delay covers the ICG's hold.
set_output_delay {*}$outside -max 0.7 [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# asynchronous inputs
# No phase relation to ck4: zero external delay, and the bounds below stand for the clock check.
set_input_delay {*}$outside -max 0.0 [get_ports {det pd}]
set_input_delay {*}$outside -min 0.0 [get_ports {det pd}]

# det reaches only the first synchroniser stage, which may go metastable by design.
# No hold check; one cycle bounds the wire, as for any crossing into ck4.
set_max_delay 1.6 -ignore_clock_latency -from [get_ports det]
set_false_path -hold -from [get_ports det]

# pd clears every register; its release may land anywhere in the cycle. At release each register
# but the first reset stage loads its reset value (the second stages copy a 0, the count and ready
# hold while run is low), and the second stage resolves the first. So removal is cut, and recovery
# is replaced by one cycle's bound on the reset net.
set_max_delay 1.6 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
