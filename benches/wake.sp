* Wake-up with the sequencer in d_cosim

.include cells/grebe_tank.spice
.include cells/osc_core.spice
.include benches/wake_seq_cosim.inc

* supply, rising with power-down held, and external tank
* Starting from 0 V also gives the operating point that the d_cosim bridges need at ss_cold.
vdd VDD 0 pwl(0 0 2n {vdd})
ltank VDD TANK 5n
rtank VDD TANK 940

* reference: 50 uA with 1 Mohm across the source
iref VDD IREF dc 50u
rref VDD IREF 1meg

* power-down sequence (bench logic)
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
asense [hold READY xdut.ck4] [hold_d ready_d ck4_d] stim_in
aone one_d stim_one
azero zero_d stim_zero
aask ready_d ask_d stim_wait
aarm [ask_d first_d] ask1_d stim_and
aflop ask1_d ck4_d zero_d clear_d pd_q pd_qb stim_dff
adone one_d pd_q zero_d zero_d done_d first_d stim_dff
aclear done_d clear_d stim_release
aor [hold_d pd_q] pd_req_d stim_or
aend [clear_d ready_d] end_d stim_and
afin end_d fin_d stim_tail
adac [pd_req_d fin_d] [pd_req fin] stim_out
rfin fin 0 1meg
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model stim_one d_pullup
.model stim_zero d_pulldown
.model stim_wait d_buffer(rise_delay=5n fall_delay=10p)
.model stim_release d_buffer(rise_delay=15n fall_delay=10p)
.model stim_tail d_buffer(rise_delay=12n fall_delay=10p)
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

.save v(VDD) v(PD_N) v(TANK) v(READY) v(CLK_OUT) v(fin) v(xdut.det) v(xdut.ck4) v(xdut.xcore.xloop.g2)

.control
* a run that never reaches its second READY ends at 450 ns, and grebe.wake says so
* steps of up to 50 ps while the fast start runs; the running tank sets its own, near 10 ps
stop when v(fin) > 0.5
tran 10p 450n 0 50p
let det = v(xdut.det)
let ck4 = v(xdut.ck4)
let gate = v(xdut.xcore.xloop.g2)
write wake.raw v(vdd) v(pd_n) v(tank) v(ready) v(clk_out) det ck4 gate
.endc

.end
