* Core oscillation after release

vdd VDD 0 {vdd}

* tank: 5 nH || 940 ohm (Q = 12 at 2.5 GHz), TANK to VDD
ltank TANK VDD 5n
rtank TANK VDD 940

* reference: 50 uA into the pin with 1 Mohm across the source
iref VDD IREF dc 50u
rref VDD IREF 1meg

* release: PD_N rises at 2 ns with 100 ps edges; no kick, no .ic
vpdin pdn_in 0 pulse({vdd} 0 2n 100p 100p 1u 2u)
xpdinv PD_N pdn_in VDD 0 sg13g2_inv_1

* blocks
.include cells/osc_core.spice
xbias VDD 0 IREF PD_N vtg vbg idet pd pdb fs bias
xcore VDD 0 TANK vbg vtg pd fs osc_core

* TANK loads: detector and converter, converter output into a kit inverter
xdet VDD 0 TANK idet pd vpk vth peak_det
xs2c VDD 0 TANK pd ck sine2cmos
xckload ckb ck VDD 0 sg13g2_inv_1
* TANK route from the core to the converter, the follower and the pin (estimate)
xw_tank TANK 0 cparasitic c=20f

* frequency window
* two isolated sines in quadrature, each on its own 1 pF, from 136 ns: their truncation error
* holds gear to steps of 1.1 to 2.1 ps over the run's last 4 ns, where grebe.osc reads the
* frequency after 1 ns of settling (T1); they load no node of the circuit
vpace1 pace1 0 sin(0 1 20g 136n 0 0)
vpace2 pace2 0 sin(0 1 20g 136n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p

.save v(TANK) v(VDD) v(xcore.xloop.tail) v(xcore.xloop.g2) v(xcore.xloop.foot)

.control
tran 5p 140n 0 10p
* swing over the last quarter, frequency over the last 3 ns: grebe.osc
write osc.raw v(vdd) v(tank)
* M2 stress
let t = time
let w60 = (t ge 105n) & (t le 140n)
let vds2 = v(TANK) - v(xcore.xloop.tail)
let vgd2 = v(TANK) - v(xcore.xloop.g2)
let vdsmax = vecmax(vds2*w60)
let vgdmax = vecmax(vgd2*w60)
let vdbmax = vecmax(v(TANK)*w60)
echo "vds_m2_max_v = $&vdsmax"
echo "vgd_m2_max_v = $&vgdmax"
echo "vdb_m2_max_v = $&vdbmax"
* tail headroom
let vtail = v(xcore.xloop.tail) - v(xcore.xloop.foot)
let tail_vds_min_v = vecmin(vtail*w60 + 9*(1 - w60))
echo "tail_vds_min_v = $&tail_vds_min_v"
.endc
.end
