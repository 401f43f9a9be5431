* Supply current in power-down

.include cells/grebe_tank.spice
.include cells/osc_core.spice
.include build/rtl/wake_seq.spice

* macro supply and external tank
vdd VDD 0 {vdd}
ltank VDD TANK 5n
rtank VDD TANK 940

* bench supply for the source, the driver and the loads
vaux AUX 0 {vdd}

* reference source off, its 1 Mohm kept
iref AUX IREF_SRC dc 0
rref AUX IREF_SRC 1meg
viref IREF_SRC IREF 0

* PD_N held low through a kit inverter
vpd pd_req 0 {vdd}
xpd PD_N pd_req AUX 0 sg13g2_inv_1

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

.tran 1n 400n
.save i(vdd) i(viref)

.control
run
meas tran idd_avg avg i(vdd) from=200n to=400n
meas tran iref_avg avg i(viref) from=200n to=400n
let idd_ua = -idd_avg * 1e6
let iref_ua = iref_avg * 1e6
print idd_ua
print iref_ua
.endc

.end
