* VBG buffer loop stability

vdd VDD 0 {vdd}

* tank: 5 nH || 940 ohm, TANK to VDD
ltank TANK VDD 5n
rtank TANK VDD 940

* reference: 50 uA into the pin (iref, which a run can set), 1 Mohm across the source
.param iref=50u
iref VDD IREF dc {iref}
rref VDD IREF 1meg

* control: PD low, PDB high; FS from an inverter whose input is set per run
vpdin pdin 0 dc {vdd}
xpdinv pd pdin VDD 0 sg13g2_inv_1
xpdbinv pdb pd VDD 0 sg13g2_inv_1
* fsin = VDD + vfsin: FS low with vfsin = 0, high with vfsin = -VDD
vfsin fsin VDD dc 0
xfsinv fs fsin VDD 0 sg13g2_inv_1

* blocks; bias_ref is the inner part of bias
.include cells/osc_core.spice
.include cells/bias.spice
xref VDD 0 IREF vtg VBG vfb idet pd pdb fs bias_ref
xcore VDD 0 TANK VBG vtg pd fs osc_core
* detector as the load on idet
xdet VDD 0 TANK idet pd vpk vth peak_det
* TANK route from the core to the follower and the pin (estimate)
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

* Tian probe, VBG to vfb
vx VBG vfb dc 0 ac 0
ix 0 VBG dc 0 ac 0

.control
* FS low (running)
* general return ratio, T = -L for negative feedback
op
echo "op: FS $&v(fs) VBG $&v(VBG) vbgr $&v(xref.vbgr) g2 $&v(xcore.xloop.g2)"
alter vx acmag=1
alter ix acmag=0
ac dec 40 10k 10g
let lv = v(VBG)/v(vfb)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 10g
let li = 1 - 1/i(vx)
let tg = -(ac1.lv*li - 1)/(ac1.lv + li - 2)
let tm = mag(tg)
let tp = cph(tg)*180/pi
let fr = real(frequency)
let n = length(tm)
let k = 1
let found = 0
while k < n
  if (found = 0) & (tm[k-1] >= 1) & (tm[k] < 1)
    let u = (tm[k-1] - 1)/(tm[k-1] - tm[k])
    let fu = fr[k-1] + u*(fr[k] - fr[k-1])
    let phu = tp[k-1] + u*(tp[k] - tp[k-1])
    let found = 1
  end
  let k = k + 1
end
let t0 = tm[0]
if found = 1
  let pm = 180 + phu
  let pm = pm - 360*floor((pm + 180)/360)
  let fum = fu/1e6
  echo "check: FS low: dc loop gain $&t0, unity gain at $&fum MHz"
  echo "pm_run_deg = $&pm"
else
  echo "vbgbuf: no unity-gain crossing with FS low"
end
* FS high (fast start)
setplot op1
let vneg = -v(VDD)
alter vfsin dc=$&vneg
op
echo "op: FS $&v(fs) VBG $&v(VBG) vbgr $&v(xref.vbgr) g2 $&v(xcore.xloop.g2)"

alter vx acmag=1
alter ix acmag=0
ac dec 40 10k 10g
let lv = v(VBG)/v(vfb)
alter vx acmag=0
alter ix acmag=1
ac dec 40 10k 10g
let li = 1 - 1/i(vx)
let tg = -(ac3.lv*li - 1)/(ac3.lv + li - 2)
let tm = mag(tg)
let tp = cph(tg)*180/pi
let fr = real(frequency)
let n = length(tm)
let k = 1
let found = 0
while k < n
  if (found = 0) & (tm[k-1] >= 1) & (tm[k] < 1)
    let u = (tm[k-1] - 1)/(tm[k-1] - tm[k])
    let fu = fr[k-1] + u*(fr[k] - fr[k-1])
    let phu = tp[k-1] + u*(tp[k] - tp[k-1])
    let found = 1
  end
  let k = k + 1
end
let t0 = tm[0]
if found = 1
  let pm = 180 + phu
  let pm = pm - 360*floor((pm + 180)/360)
  let fum = fu/1e6
  echo "check: FS high: dc loop gain $&t0, unity gain at $&fum MHz"
  echo "pm_fs_deg = $&pm"
else
  echo "vbgbuf: no unity-gain crossing with FS high"
end
.endc
.end
