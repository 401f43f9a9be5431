* Drawn core alone in power-down

vdd VDD 0 {vdd}

* tank: 5 nH || 940 ohm, TANK to VDD
ltank TANK VDD 5n
rtank TANK VDD 940

* control: PD high, FS low, each from a kit inverter on its own bench supply
vaux AUX 0 {vdd}
vpdin pdin 0 dc 0
xpdinv PD pdin AUX 0 sg13g2_inv_1
vfsin fsin 0 dc {vdd}
xfsinv FS fsin AUX 0 sg13g2_inv_1

* core, loop closed: M1's gate on the divider node; VBG and VTG left to its pull-downs
xcore VDD 0 TANK fb fb vbg vtg PD FS osc_loop

.save i(vdd)

.control
tran 1n 200n
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
