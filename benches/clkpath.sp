* Clock path: sine2cmos, div4 and clk_gate from a tank sine

* Timeline (ns)
*   0-15    power-down, no swing: idd in the first power-down
*   15      release; TANK swings 0.15 V peak
*   25-44   window at 0.15 V: ck_ok_at_150mv
*   45-48   swing ramps to 0.40 V
*   50-78   window at 0.40 V: ck4_ratio, ck4_duty_pct
*   60      EN rises (after about 25 ck4 cycles)
*   80-81.6 power-down asserted at the first CK4 high after 80 ns (the divider's
*           phase differs by corner); EN falls with it; the swing decays over 81-82 ns
*   83-95   second power-down: ck4_low_in_pd; 87-95 ns: idd_ua
*   95      second release at 0.40 V, EN stays low: early_edges over both releases

* supplies, one for each block to split the currents
vdd vdd 0 {vdd}
vs2c vdd_s2c 0 {vdd}
vdiv vdd_div 0 {vdd}
vgate vdd_gate 0 {vdd}

* tank drive
* a sine around VDD with a stepped amplitude, through 20 ohm
vamp amp 0 pwl(0 0 15n 0 15.1n 0.15 45n 0.15 48n 0.40 81n 0.40 82n 0 95n 0 95.1n 0.40)
btank tsrc 0 v = {vdd} + v(amp)*sin(2*3.14159265358979*2.5e9*time)
rtank tsrc TANK 20

* second power-down request
* latched at the first CK4 high after 80 ns, cleared at 95 ns; the 200 ps RC
* drops PD and EN well inside the CK4 high phase, after its CLK_OUT edge
bpdl pdl_s 0 v = ((time > 80n) && (time < 95n) && ((v(CK4) > 0.8*{vdd}) || (v(pdl) > 0.5*{vdd}))) ? {vdd} : 0
rpdl pdl_s pdl 1k
cpdl pdl 0 200f

* power-down
* PD comes from a kit inverter, as from the bias block; its input is the
* active-low PD_N with 50 ps edges: low to 15 ns, high, low while requested
bpdn pdn_s 0 v = ((time > 15n) && (v(pdl) < 0.5*{vdd})) ? {vdd} : 0
rpdn pdn_s pdn_src 1k
cpdn pdn_src 0 25f
xpdinv PD pdn_src vdd 0 sg13g2_inv_1

* enable
* READY through a kit buffer: rises at 60 ns, falls with the power-down request
ven en_go 0 pwl(0 0 60n 0 60.05n {vdd})
ben en_s 0 v = ((v(en_go) > 0.5*{vdd}) && (v(pdl) < 0.5*{vdd}) && (time < 95n)) ? {vdd} : 0
ren en_s en_src 1k
cen en_src 0 25f
xenbuf EN en_src vdd 0 sg13g2_buf_1

* devices under test
xs2c vdd_s2c 0 TANK PD CK sine2cmos
xdiv vdd_div 0 CK PD CK4 div4
xgate vdd_gate 0 CK4 EN CLK_OUT clk_gate

* loads
* CK4 also clocks the comparator and the sequencer: 30 fF stands for them
xcl4 CK4 0 cparasitic c=30f
* CLK_OUT drives a kit inverter and 20 fF
xclo clo_n CLK_OUT vdd 0 sg13g2_inv_1
xclo2 CLK_OUT 0 cparasitic c=20f

* TANK load
* a second converter and a detector, running, at their operating points on one
* AC-driven node: .ac of their input admittance; vprobe takes the converter's share
vac tac 0 dc {vdd} ac 1
vprobe tac tac_s2c 0
xs2cac vdd 0 tac_s2c 0 ckac sine2cmos
* its load, a kit inverter: div4 here makes the operating point fail at ss_cold,
* and where it converges the figures agree with the inverter's to four digits
xckac ckac_n ckac vdd 0 sg13g2_inv_1
* the detector as in the det bench: IDET 10 uA with 1 Mohm across, PD low
iidetac vdd idetac 10u
ridetac vdd idetac 1meg
xpkac vdd 0 tac idetac 0 vpkac vthac peak_det

.save v(TANK) v(CK) v(CK4) v(CLK_OUT) v(EN) v(PD) v(vdd) i(vs2c) i(vdiv) i(vgate) i(vac) i(vprobe)

.control
* at 2.5 GHz, Y = current into TANK per volt
* tank_load_ff: Im(Y)/(2 pi f) of the converter alone
* tank_load_kohm: 1/Re(Y) of the converter and the detector together
ac lin 1 2.5e9 2.5e9
let yin = i(vprobe)
let cl = imag(yin)/(2*pi*2.5e9)
let tank_load_ff = cl*1e15
echo "tank_load_ff = $&tank_load_ff"
let yall = -i(vac)
let tank_load_kohm = 1e-3/real(yall)
echo "tank_load_kohm = $&tank_load_kohm"

tran 2p 110n
let vh = v(vdd)[0]/2
let n = length(time)
let nm = n-1
let tp = time[1,nm]
let tm = time[0,nm-1]

* rising and falling edges with interpolated times: rX, tX
* TANK rising through VDD
let sp = v(TANK)[1,nm]
let sm = v(TANK)[0,nm-1]
let rtank = (sp ge 2*vh)*(sm lt 2*vh)
let ttank = tm + (2*vh - sm)/(sp - sm + 1e-15)*(tp - tm)
* CK through 90% rising and 10% falling: a full-swing cycle crosses both
let sp = v(CK)[1,nm]
let sm = v(CK)[0,nm-1]
let rckhi = (sp ge 1.8*vh)*(sm lt 1.8*vh)
let fcklo = (sp le 0.2*vh)*(sm gt 0.2*vh)
* CK4 through VDD/2
let sp = v(CK4)[1,nm]
let sm = v(CK4)[0,nm-1]
let rck4 = (sp ge vh)*(sm lt vh)
let fck4 = (sp le vh)*(sm gt vh)
let tck4 = tm + (vh - sm)/(sp - sm + 1e-15)*(tp - tm)
* CLK_OUT rising through VDD/2, EN low
let sp = v(CLK_OUT)[1,nm]
let sm = v(CLK_OUT)[0,nm-1]
let rclo = (sp ge vh)*(sm lt vh)
let enlo = v(EN)[1,nm] lt vh
* EN's fall (once, with the power-down request): an edge up to 0.4 ns after it
* was launched by CK4 while EN was still high, and is not early
let sp = v(EN)[1,nm]
let sm = v(EN)[0,nm-1]
let fen = (sp le vh)*(sm gt vh)
let tfen = vecmax(tp*fen)
let enlo = enlo*(1 - (tp ge tfen)*(tp le tfen + 0.4n))

* ck_ok_at_150mv: in 25-44 ns, CK crosses 90% up and 10% down once per TANK cycle
let w = (tp ge 25n)*(tp le 44n)
let ntank = mean(rtank*w)*nm
let nhi = mean(rckhi*w)*nm
let nlo = mean(fcklo*w)*nm
let ck_ok_at_150mv = (ntank ge 40)*(abs(nhi - ntank) le 1)*(abs(nlo - ntank) le 1)
echo "ck_ok_at_150mv = $&ck_ok_at_150mv"

* ck4_ratio: mean CK4 period over mean TANK period, first to last rising edge in 50-78 ns
let w = (tp ge 50n)*(tp le 78n)
let e = rtank*w
let k = mean(e)*nm
let t1 = vecmin(ttank*e + (1 - e))
let t2 = vecmax(ttank*e)
let ptank = (t2 - t1)/(k - 1)
let e = rck4*w
let k4 = mean(e)*nm
let r1 = vecmin(tck4*e + (1 - e))
let r2 = vecmax(tck4*e)
let pck4 = (r2 - r1)/(k4 - 1)
if k4 ge 5
  let ck4_ratio = pck4/ptank
  echo "ck4_ratio = $&ck4_ratio"
* ck4_duty_pct: summed high time over the whole cycles from r1 to r2
  let wr = (tp ge r1 - 1p)*(tp le r2 - 1p)
  let wf = (tp ge r1)*(tp le r2)
  let sr = mean(tck4*rck4*wr)*nm
  let sf = mean(tck4*fck4*wf)*nm
  let ck4_duty_pct = 100*(sf - sr)/(r2 - r1)
  echo "ck4_duty_pct = $&ck4_duty_pct"
else
  echo "ck4 too few edges in the window"
end

* early_edges: rising CLK_OUT edges while EN is low, whole run (both releases)
* (the CK4 edge to CLK_OUT is 0.2 ns at tt, 0.33 ns at ss_cold)
let early_edges = mean(rclo*enlo)*nm
echo "early_edges = $&early_edges"
let ngated = mean(rclo)*nm
echo "clk_out edges, all: $&ngated"

* window averages, trapezoidal on the simulator's own steps
let dt = tp - tm

* ck4_low_in_pd: CK4 below 10% in both power-downs, from 1 ns after assertion
let w1 = (tp ge 1n)*(tp le 15n)
let w2 = (tp ge 83n)*(tp le 95n)
let c4 = v(CK4)[1,nm]
let ck4max1 = vecmax(c4*w1)
let ck4max2 = vecmax(c4*w2)
let ck4_low_in_pd = (ck4max1 lt 0.2*vh)*(ck4max2 lt 0.2*vh)
echo "ck4_low_in_pd = $&ck4_low_in_pd"
* CK4 when PD rises the second time (bench check: should be high)
let sp = v(PD)[1,nm]
let sm = v(PD)[0,nm-1]
let wa = (sp ge vh)*(sm lt vh)*(tp ge 79n)
let ck4_at_pd = vecmax(c4*wa)
echo "ck4 at the second power-down (V): $&ck4_at_pd"

* idd_ua: all three blocks, averaged over the second power-down after 5 ns of settling
let itot = i(vs2c) + i(vdiv) + i(vgate)
let ia = (itot[1,nm] + itot[0,nm-1])/2
let w = (tp ge 87n)*(tp le 95n)
let idd_ua = -1e6*mean(ia*dt*w)/mean(dt*w)
echo "idd_ua = $&idd_ua"
let w = (tp ge 8n)*(tp le 15n)
let idd1 = -1e6*mean(ia*dt*w)/mean(dt*w)
echo "idd in the first power-down (uA): $&idd1"

* active currents at 0.40 V, 50-60 ns, EN low
let w = (tp ge 50n)*(tp le 60n)
let ia = (i(vs2c)[1,nm] + i(vs2c)[0,nm-1])/2
let s2c_ma = -1e3*mean(ia*dt*w)/mean(dt*w)
let ia = (i(vdiv)[1,nm] + i(vdiv)[0,nm-1])/2
let div4_ma = -1e3*mean(ia*dt*w)/mean(dt*w)
echo "s2c_ma = $&s2c_ma"
echo "div4_ma = $&div4_ma"
write clkpath.raw v(TANK) v(CK) v(CK4) v(CLK_OUT) v(EN) v(PD)
.endc
.end
