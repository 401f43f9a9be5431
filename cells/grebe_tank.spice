* grebe-tank macro

.subckt grebe_tank VDD VSS IREF PD_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TANK CLK_OUT READY

* bias and power-down
xbias VDD VSS IREF PD_N vtg vbg idet pd pdb fs bias

* oscillator core
xcore VDD VSS TANK vbg vtg pd fs osc_core

* frequency trim
* the code is taken while pd is high and held while running; PDBT and s0 to s5 are low in power-down
xtrim VDD VSS pd pd TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 s0 s1 s2 s3 s4 s5 pdbt trim_latch
xbank TANK VSS pdbt s0 s1 s2 s3 s4 s5 trim_bank

* amplitude detector
xdet VDD VSS TANK idet pd vpk vth peak_det
xcmp VDD VSS vpk vth idet ck4 pd fs det comparator

* clock path
xs2c VDD VSS TANK pd ck sine2cmos
xdiv VDD VSS ck pd ck4 div4

* sequencer
* defined by the bench: Yosys kit-cell netlist (build/rtl/wake_seq.spice) or d_cosim shell
* (benches/wake_seq_cosim.inc)
xseq VDD VSS ck4 pd det ready_q wake_seq

* READY and the gate enable leave the sequencer through kit buffers
xbuf_en en ready_q VDD VSS sg13g2_buf_1
xbuf_ready READY ready_q VDD VSS sg13g2_buf_2

* output gate
xgate VDD VSS ck4 en CLK_OUT clk_gate

* estimated wire loads
* TANK route from the core to the converter, the follower and the pin
xw_tank TANK VSS cparasitic c=20f
* TANK route on to the trim bank
xw_tank_trim TANK VSS cparasitic c=5f
xw_ck4 ck4 VSS cparasitic c=8f
xw_det det VSS cparasitic c=3f
xw_ready ready_q VSS cparasitic c=3f
xw_en en VSS cparasitic c=3f
xw_pd pd VSS cparasitic c=10f
xw_fs fs VSS cparasitic c=3f
xw_vtg vtg VSS cparasitic c=5f
xw_vbg vbg VSS cparasitic c=5f
xw_idet idet VSS cparasitic c=3f
.ends grebe_tank
