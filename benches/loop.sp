* Core loop gain at the operating point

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

* blocks; osc_loop is the core with its loop open at M1's gate
xbias VDD 0 IREF PD_N vtg vbg idet pd pdb fs bias
xcore VDD 0 TANK g1 fb vbg vtg pd fs osc_loop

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

* Tian probe, fb to g1
vx fb g1 dc 0 ac 0
ix 0 fb dc 0 ac 0

.control
op
echo "op: vbg $&v(vbg) vbgr $&v(xbias.xref.vbgr) vtg $&v(vtg) nref $&v(xbias.xref.nref) nb $&v(xbias.xref.nb) na $&v(xbias.xref.na) ncm $&v(xbias.xref.ncm) pd $&v(pd) pdb $&v(pdb) fs $&v(fs) iref $&v(IREF)"
echo "op: tail $&v(xcore.tail) g1 $&v(g1) g2 $&v(xcore.g2) tank $&v(TANK) idet $&v(idet)"
let ib = -i(vdd)
echo "op: supply current $&ib A"
* run 1: voltage injection
alter vx acmag=1
alter ix acmag=0
ac lin 1201 1g 4g
let lv = v(fb)/v(g1)
* run 2: current injection
alter vx acmag=0
alter ix acmag=1
ac lin 1201 1g 4g
let li = 1 - 1/i(vx)
let lg = (ac1.lv*li - 1)/(ac1.lv + li - 2)
let lre = real(lg)
let lim = imag(lg)
let fr = real(frequency)
* zero phase: imag(L) changes sign while real(L) > 0; interpolate linearly
let n = length(lg)
let k = 1
let found = 0
while k < n
  let a = lim[k-1]
  let b = lim[k]
  if (found = 0) & (a*b <= 0) & (lre[k] > 0)
    let t = a/(a-b)
    let f0 = fr[k-1] + t*(fr[k]-fr[k-1])
    let mre = lre[k-1] + t*(lre[k]-lre[k-1])
    let found = 1
  end
  let k = k + 1
end
if found = 1
  let f0_ghz = f0/1e9
  let margin = mre
  echo "margin = $&margin"
  echo "f0_ghz = $&f0_ghz"
else
  echo "loop: no zero-phase crossing of L in the sweep"
end
.endc
.end
