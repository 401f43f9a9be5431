* Restart after power-down pulses

.include cells/grebe_tank.spice
.include cells/osc_core.spice
.include benches/wake_seq_cosim.inc

* supply, rising with power-down held, and external tank
* Starting from 0 V also gives the operating point that the d_cosim bridges need at ss_cold.
vdd VDD 0 pwl(0 0 2n {vdd})
ltank VDD TANK 5n
rtank VDD TANK 940

* reference: 50 uA into the pin (iref, which a run can set), 1 Mohm across the source
.param iref=50u
iref VDD IREF dc {iref}
rref VDD IREF 1meg

* power-down pulses (bench logic): two a run, so that the four widths run as two runs side by
* side; pair 1 gives 0.5 and 2 ns, pair 2 gives 15 and 300 ns (the rows run both)
.param pair=1
* the number of pulses, saved for grebe.restart
vpulses npulses 0 dc 2
rpulses npulses 0 1meg
* shift register q1 and q2: pulse k from q_k's rise to its copy's, delayed by the width
* the first is taken at the first rising ck4 edge once armed, so ck4 is high when it comes
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
asense [hold READY xdut.ck4] [hold_d ready_d ck4_d] stim_in
aone one_d stim_one
azero zero_d stim_zero
asettle ready_d settle_d stim_settle
await ready_d wait_d stim_wait
aarm one_d settle_d zero_d zero_d armed armedb stim_dff
aq1 armed ck4_d zero_d zero_d q1 q1b stim_dff
aq2 q1 wait_d zero_d zero_d q2 q2b stim_dff
aw1 q1 q1w stim_w1
aw2 q2 q2w stim_w2
an1 q1w q1n stim_inv
an2 q2w q2n stim_inv
ap1 [q1 q1n] p1 stim_and
ap2 [q2 q2n] p2 stim_and
aor [hold_d p1 p2] pd_req_d stim_or
* the stop: 2 ns after a READY that follows the last pulse
aq2late q2 q2late stim_late
aready2 ready_d ready2 stim_tail
aend [q2late ready2] fin_d stim_and
adac [pd_req_d fin_d] [pd_req fin] stim_out
rfin fin 0 1meg
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model stim_one d_pullup
.model stim_zero d_pulldown
.model stim_settle d_buffer(rise_delay=20n fall_delay=10p)
.model stim_wait d_buffer(rise_delay=3n fall_delay=10p)
.model stim_late d_buffer(rise_delay=5n fall_delay=10p)
.model stim_tail d_buffer(rise_delay=2n fall_delay=10p)
.model stim_w1 d_buffer(rise_delay={pair == 2 ? 15n : 0.5n} fall_delay=10p)
.model stim_w2 d_buffer(rise_delay={pair == 2 ? 300n : 2n} fall_delay=10p)
.model stim_inv d_inverter(rise_delay=10p fall_delay=10p)
.model stim_and d_and(rise_delay=10p fall_delay=10p)
.model stim_or d_or(rise_delay=10p fall_delay=10p)
.model stim_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model stim_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* PD_N through a kit inverter, with real edges
xpd PD_N pd_req VDD 0 sg13g2_inv_1

* trim code: pins from kit inverters (benches/trim_pins.inc); a row's .param trim comes later and wins
.param trim=0
.include benches/trim_pins.inc
xtrimpins TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 trim_pins

* macro
xdut VDD 0 IREF PD_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TANK CLK_OUT READY grebe_tank

* output loads: a kit inverter and 20 fF each
xlclk clk_load CLK_OUT VDD 0 sg13g2_inv_1
clclk CLK_OUT 0 20f
xlrdy rdy_load READY VDD 0 sg13g2_inv_1
clrdy READY 0 20f

.save v(VDD) v(PD_N) v(TANK) v(READY) v(CLK_OUT) v(fin) v(xdut.det) v(xdut.ck4) v(xdut.xcore.xloop.g2) v(npulses)

.control
* ngspice tightens the truncation-error tolerance from trtol 7 to 1 in any deck with an
* XSPICE 'A' device; xtrtol keeps the analog benches' 7
set xtrtol=7
* a run that never reaches its third READY ends at 1.2 us, and grebe.restart says so;
* steps of up to 0.1 ns in power-down, where nothing moves (the running tank sets its own, near 9 ps)
stop when v(fin) > 0.5
tran 10p 1200n 0 100p
let det = v(xdut.det)
let ck4 = v(xdut.ck4)
let gate = v(xdut.xcore.xloop.g2)
write restart.raw v(vdd) v(pd_n) v(tank) v(ready) v(clk_out) det ck4 gate v(npulses)
.endc

.end
