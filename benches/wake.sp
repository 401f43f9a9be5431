* Wake-up with the sequencer in d_cosim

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

* release and stop (bench logic)
* one release at 10 ns; the run stops 12 ns after READY, so the last 10 ns follow it
vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
asense [hold READY] [hold_d ready_d] stim_in
afin ready_d fin_d stim_tail
adac [hold_d fin_d] [pd_req fin] stim_out
rfin fin 0 1meg
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model stim_tail d_buffer(rise_delay=12n fall_delay=10p)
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

.save v(VDD) v(PD_N) v(TANK) v(READY) v(CLK_OUT) v(fin) v(xdut.det) v(xdut.xcore.xloop.g2)

.control
* ngspice tightens the truncation-error tolerance from trtol 7 to 1 in any deck with an
* XSPICE 'A' device; xtrtol keeps the analog benches' 7
set xtrtol=7
* a run whose READY never rises ends at 250 ns, and grebe.wake says so
* steps of up to 50 ps while the fast start runs; the running tank sets its own, near 10 ps
stop when v(fin) > 0.5
tran 10p 250n 0 50p
let det = v(xdut.det)
let gate = v(xdut.xcore.xloop.g2)
write wake.raw v(vdd) v(pd_n) v(tank) v(ready) v(clk_out) det gate
.endc

.end
