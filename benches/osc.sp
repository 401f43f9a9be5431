* Core oscillation, running from the operating point

vdd VDD 0 {vdd}

* tank: 5 nH || 940 ohm (Q = 12 at 2.5 GHz), TANK to VDD
ltank TANK VDD 5n
rtank TANK VDD 940

* reference: 50 uA into the pin (iref, which a run can set), 1 Mohm across the source
.param iref=50u
iref VDD IREF dc {iref}
rref VDD IREF 1meg

* running from the operating point: PD_N held high through a kit inverter; the wake and
* restart benches start the core from power-down
vpdin pdn_in 0 dc 0
xpdinv PD_N pdn_in VDD 0 sg13g2_inv_1

* start: 1 mA for 0.2 ns into TANK, about 0.25 V of swing; the swing settles within 0.1 % by
* 15 ns, where a release from power-down drifts for over 100 ns while the bias settles
ikick VDD TANK pulse(0 1m 0.5n 50p 50p 0.2n 1)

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

* trim code: pins from kit inverters (benches/trim_pins.inc); a row's .param trim comes later and wins
.param trim=0
.include benches/trim_pins.inc
xtrimpins TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD 0 trim_pins
* trim latch held open and running (LE high, PD low, each from a kit inverter): this deck starts
* from a running operating point, where no DC solution knows what a holding latch holds
vle_n le_n 0 0
xleinv le le_n VDD 0 sg13g2_inv_1
vpdl_n pdl_n 0 {vdd}
xpdlinv pdl pdl_n VDD 0 sg13g2_inv_1
xtrim VDD 0 pdl le TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 s0 s1 s2 s3 s4 s5 pdbt trim_latch
xbank TANK 0 pdbt s0 s1 s2 s3 s4 s5 trim_bank
* TANK route on to the trim bank (estimate)
xw_tank_trim TANK 0 cparasitic c=5f

* frequency window
* two isolated sines in quadrature, each on its own 1 pF, from 26 ns: their truncation error
* holds gear to steps of 1.1 to 2.1 ps over the run's last 2.75 ns, where grebe.osc reads the
* frequency after 1 ns of settling (T1); they load no node of the circuit
vpace1 pace1 0 sin(0 1 20g 26n 0 0)
vpace2 pace2 0 sin(0 1 20g 26n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p

.save v(TANK) v(VDD) v(xcore.xloop.tail) v(xcore.xloop.g2) v(xcore.xloop.foot)
* trim switches: drains and gates
.save v(xbank.d0) v(xbank.d1) v(xbank.d2) v(xbank.d3) v(xbank.d4) v(xbank.d5) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)

.control
tran 5p 28.75n 0 10p
* swing over the last quarter, frequency over the last 1.75 ns: grebe.osc
write osc.raw v(vdd) v(tank)
* M2 stress
let t = time
* the last quarter of the run, as grebe.osc's swing, where the stress and headroom figures are read
let wq = t ge 0.75 * vecmax(t)
let vds2 = v(TANK) - v(xcore.xloop.tail)
let vgd2 = v(TANK) - v(xcore.xloop.g2)
let vdsmax = vecmax(vds2*wq)
let vgdmax = vecmax(vgd2*wq)
let vdbmax = vecmax(v(TANK)*wq)
echo "vds_m2_max_v = $&vdsmax"
echo "vgd_m2_max_v = $&vgdmax"
echo "vdb_m2_max_v = $&vdbmax"
* trim switch stress: the off switches' drains carry TANK's swing over PDB; the largest
* drain-gate and drain-bulk peaks over the six (an on switch's drain sits near 0 V)
let vgd0 = vecmax((v(xbank.d0) - v(s0))*wq)
let vdb0 = vecmax(v(xbank.d0)*wq)
let vgd1 = vecmax((v(xbank.d1) - v(s1))*wq)
let vdb1 = vecmax(v(xbank.d1)*wq)
let vgd2 = vecmax((v(xbank.d2) - v(s2))*wq)
let vdb2 = vecmax(v(xbank.d2)*wq)
let vgd3 = vecmax((v(xbank.d3) - v(s3))*wq)
let vdb3 = vecmax(v(xbank.d3)*wq)
let vgd4 = vecmax((v(xbank.d4) - v(s4))*wq)
let vdb4 = vecmax(v(xbank.d4)*wq)
let vgd5 = vecmax((v(xbank.d5) - v(s5))*wq)
let vdb5 = vecmax(v(xbank.d5)*wq)
let vgdsw = vgd0
let vdbsw = vdb0
if vgd1 > vgdsw
  let vgdsw = vgd1
end
if vdb1 > vdbsw
  let vdbsw = vdb1
end
if vgd2 > vgdsw
  let vgdsw = vgd2
end
if vdb2 > vdbsw
  let vdbsw = vdb2
end
if vgd3 > vgdsw
  let vgdsw = vgd3
end
if vdb3 > vdbsw
  let vdbsw = vdb3
end
if vgd4 > vgdsw
  let vgdsw = vgd4
end
if vdb4 > vdbsw
  let vdbsw = vdb4
end
if vgd5 > vgdsw
  let vgdsw = vgd5
end
if vdb5 > vdbsw
  let vdbsw = vdb5
end
echo "vgd_trim_sw_max_v = $&vgdsw"
echo "vdb_trim_sw_max_v = $&vdbsw"
* tail headroom
let vtail = v(xcore.xloop.tail) - v(xcore.xloop.foot)
let tail_vds_min_v = vecmin(vtail*wq + 9*(1 - wq))
echo "tail_vds_min_v = $&tail_vds_min_v"
.endc
.end
