* Core frequency over supply and temperature

vdd VDD 0 {vdd}

* tank: 5 nH || 940 ohm (Q = 12 at 2.5 GHz), TANK to VDD
ltank TANK VDD 5n
rtank TANK VDD 940

* reference: 50 uA into the pin (iref, which a run can set), 1 Mohm across the source
.param iref=50u
iref VDD IREF dc {iref}
rref VDD IREF 1meg

* PD_N held high (running) through a kit inverter
vpdin pdn_in 0 dc 0
xpdinv PD_N pdn_in VDD 0 sg13g2_inv_1

* start: 1 mA for 0.2 ns into TANK, about 0.25 V of swing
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
* two isolated sines in quadrature, each on its own 1 pF, from 16 ns: their truncation error
* holds gear to steps of 1.1 to 2.1 ps over each run's last 2.75 ns, where grebe.fstab reads the
* frequency after 1 ns of settling (T1); they load no node of the circuit
vpace1 pace1 0 sin(0 1 20g 16n 0 0)
vpace2 pace2 0 sin(0 1 20g 16n 0 90)
cpace1 pace1 0 1p
cpace2 pace2 0 1p

* the run's temperature, on a node of its own, so the deck knows the reference point
btemp temperature 0 v = temper
rtemp temperature 0 1meg

.save v(TANK) v(VDD) v(temperature)

.control
* six points, five runs of 18.75 ns at each corner: the corner's own point is the reference at tt,
* the low-supply cold crossing at ss_cold and the high-supply hot one at ff_hot, and its run is
* written for both; the frequency settles to within about 0.005 % by its window
* every run's length: the kick, 16 ns of settling, then the paced window
set tstop = 18.75n
* the corner's own point
tran 5p $tstop 0 10p
write fstab0.raw v(vdd) v(tank)
let own_is_reference = (abs(v(vdd)[0] - 1.2) lt 1e-6) & (abs(v(temperature)[0] - 27) lt 1e-6)
let own_is_lc = (abs(v(vdd)[0] - 1.08) lt 1e-6) & (abs(v(temperature)[0] + 40) lt 1e-6)
let own_is_lh = (abs(v(vdd)[0] - 1.08) lt 1e-6) & (abs(v(temperature)[0] - 105) lt 1e-6)
let own_is_hc = (abs(v(vdd)[0] - 1.32) lt 1e-6) & (abs(v(temperature)[0] + 40) lt 1e-6)
let own_is_hh = (abs(v(vdd)[0] - 1.32) lt 1e-6) & (abs(v(temperature)[0] - 105) lt 1e-6)
* which crossing the own run stands for, kept as variables past destroy
set own_lc = 0
set own_lh = 0
set own_hc = 0
set own_hh = 0
if own_is_lc
  write fstab2.raw v(vdd) v(tank)
  set own_lc = 1
end
if own_is_lh
  write fstab3.raw v(vdd) v(tank)
  set own_lh = 1
end
if own_is_hc
  write fstab4.raw v(vdd) v(tank)
  set own_hc = 1
end
if own_is_hh
  write fstab5.raw v(vdd) v(tank)
  set own_hh = 1
end

* reference, 1.2 V 27 C
* where the own point is the reference (tt), its run is the reference's
if own_is_reference
  write fstab1.raw v(vdd) v(tank)
  destroy all
else
  destroy all
  alter vdd dc=1.2
  option temp=27
  tran 5p $tstop 0 10p
  write fstab1.raw v(vdd) v(tank)
  destroy all
end

* low supply, cold
if $own_lc = 0
  alter vdd dc=1.08
  option temp=-40
  tran 5p $tstop 0 10p
  write fstab2.raw v(vdd) v(tank)
  destroy all
end

* low supply, hot
if $own_lh = 0
  alter vdd dc=1.08
  option temp=105
  tran 5p $tstop 0 10p
  write fstab3.raw v(vdd) v(tank)
  destroy all
end

* high supply, cold
if $own_hc = 0
  alter vdd dc=1.32
  option temp=-40
  tran 5p $tstop 0 10p
  write fstab4.raw v(vdd) v(tank)
  destroy all
end

* high supply, hot
if $own_hh = 0
  alter vdd dc=1.32
  option temp=105
  tran 5p $tstop 0 10p
  write fstab5.raw v(vdd) v(tank)
end
.endc
.end
