* Active supply current

.include cells/grebe_tank.spice
.include cells/osc_core.spice
.include build/rtl/wake_seq.spice

* macro supply and external tank
vdd VDD 0 {vdd}
ltank VDD TANK 5n
rtank VDD TANK 940

* bench supply for the source, the driver and the loads
vaux AUX 0 {vdd}

* reference: 50 uA into the pin (iref, which a run can set), 1 Mohm across the source
.param iref=50u
iref AUX IREF dc {iref}
rref AUX IREF 1meg

* PD_N released at 5 ns through a kit inverter
vpd pd_req 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xpd PD_N pd_req AUX 0 sg13g2_inv_1

* stop 20 ns after READY (bench logic)
asense [READY] [ready_d] stim_in
await ready_d fin_d stim_wait
adac [fin_d] [fin] stim_out
rfin fin 0 1meg
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model stim_wait d_buffer(rise_delay=20n fall_delay=10p)
.model stim_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* trim code: pins from kit inverters (benches/trim_pins.inc); a row's .param trim comes later and wins
.param trim=0
.include benches/trim_pins.inc
xtrimpins TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 AUX 0 trim_pins

* macro
xdut VDD 0 IREF PD_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TANK CLK_OUT READY grebe_tank

* output loads
xlclk clk_load CLK_OUT AUX 0 sg13g2_inv_1
clclk CLK_OUT 0 20f
xlrdy rdy_load READY AUX 0 sg13g2_inv_1
clrdy READY 0 20f

.save i(vdd) v(READY) v(VDD) v(fin)

.control
* ngspice tightens the truncation-error tolerance from trtol 7 to 1 in any deck with an
* XSPICE 'A' device; xtrtol keeps the analog benches' 7
set xtrtol=7
* a run whose READY never rises ends at 250 ns, and the measure of t_ready fails
* steps of up to 50 ps while the fast start runs; the running tank sets its own, near 10 ps
stop when v(fin) > 0.5
tran 10p 250n 0 50p
let half = v(vdd)[0] / 2
meas tran t_ready when v(ready)=$&half rise=1
let t_from = t_ready + 5n
let t_to = t_ready + 15n
meas tran idd_avg avg i(vdd) from=$&t_from to=$&t_to
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc

.end
