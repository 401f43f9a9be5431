* Clock path from a tank sine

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
* latched at a CK4 high, as the divider's phase differs by corner; the 200 ps RC
* drops PD and EN well inside the CK4 high phase, after its CLK_OUT edge
bpdl pdl_s 0 v = ((time > 80n) && (time < 95n) && ((v(CK4) > 0.8*{vdd}) || (v(pdl) > 0.5*{vdd}))) ? {vdd} : 0
rpdl pdl_s pdl 1k
cpdl pdl 0 200f

* power-down
* PD from a kit inverter, as from the bias block; PD_N with 50 ps edges
bpdn pdn_s 0 v = ((time > 15n) && (v(pdl) < 0.5*{vdd})) ? {vdd} : 0
rpdn pdn_s pdn_src 1k
cpdn pdn_src 0 25f
xpdinv PD pdn_src vdd 0 sg13g2_inv_1

* enable
* READY through a kit buffer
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
* a second converter and a detector on one AC-driven node; vprobe takes the converter's share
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
* TANK load at 2.5 GHz
ac lin 1 2.5e9 2.5e9
let yin = i(vprobe)
let cl = imag(yin)/(2*pi*2.5e9)
let tank_load_ff = cl*1e15
echo "tank_load_ff = $&tank_load_ff"
let yall = -i(vac)
let tank_load_kohm = 1e-3/real(yall)
echo "tank_load_kohm = $&tank_load_kohm"

* steps of up to 8 ps; at 4 ps the duty cycles move by under 0.03 % of a cycle (design notes)
tran 2p 110n 0 8p
let vh = v(vdd)[0]/2
let n = length(time)
let nm = n-1
let tp = time[1,nm]
let tm = time[0,nm-1]

* edges (rX, fX) and interpolated times (tX)
* TANK rising through VDD
let sp = v(TANK)[1,nm]
let sm = v(TANK)[0,nm-1]
let rtank = (sp ge 2*vh)*(sm lt 2*vh)
let ttank = tm + (2*vh - sm)/(sp - sm + 1e-15)*(tp - tm)
* CK through 90% rising and 10% falling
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
let fclo = (sp le vh)*(sm gt vh)
let tclo = tm + (vh - sm)/(sp - sm + 1e-15)*(tp - tm)
let enlo = v(EN)[1,nm] lt vh
* an edge up to 0.4 ns after EN's fall was launched while EN was high, and is not early
let sp = v(EN)[1,nm]
let sm = v(EN)[0,nm-1]
let fen = (sp le vh)*(sm gt vh)
let tfen = vecmax(tp*fen)
let enlo = enlo*(1 - (tp ge tfen)*(tp le tfen + 0.4n))

* converter at 0.15 V
let w = (tp ge 25n)*(tp le 44n)
let ntank = mean(rtank*w)*nm
let nhi = mean(rckhi*w)*nm
let nlo = mean(fcklo*w)*nm
let ck_ok_at_150mv = (ntank ge 40)*(abs(nhi - ntank) le 1)*(abs(nlo - ntank) le 1)
echo "ck_ok_at_150mv = $&ck_ok_at_150mv"

* ck4 ratio at 0.40 V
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
* ck4 duty, whole cycles
  let wr = (tp ge r1 - 1p)*(tp le r2 - 1p)
  let wf = (tp ge r1)*(tp le r2)
  let sr = mean(tck4*rck4*wr)*nm
  let sf = mean(tck4*fck4*wf)*nm
  let ck4_duty_pct = 100*(sf - sr)/(r2 - r1)
  echo "ck4_duty_pct = $&ck4_duty_pct"
else
  echo "ck4 too few edges in the window"
end

* CLK_OUT duty, whole cycles while EN is high
let w = (tp ge 62n)*(tp le 78n)
let e = rclo*w
let kc = mean(e)*nm
if kc ge 5
  let c1 = vecmin(tclo*e + (1 - e))
  let c2 = vecmax(tclo*e)
  let wr = (tp ge c1 - 1p)*(tp le c2 - 1p)
  let wf = (tp ge c1)*(tp le c2)
  let sr = mean(tclo*rclo*wr)*nm
  let sf = mean(tclo*fclo*wf)*nm
  let clk_out_duty_pct = 100*(sf - sr)/(c2 - c1)
  echo "clk_out_duty_pct = $&clk_out_duty_pct"
else
  echo "clk_out too few edges in the window"
end

* early edges
* (CK4 to CLK_OUT is 0.2 ns at tt, 0.33 ns at ss_cold, within the 0.4 ns above)
let early_edges = mean(rclo*enlo)*nm
echo "early_edges = $&early_edges"
let ngated = mean(rclo)*nm
echo "clk_out edges, all: $&ngated"

* window averages, trapezoidal on the simulator's own steps
let dt = tp - tm

* CK4 in both power-downs
let w1 = (tp ge 1n)*(tp le 15n)
let w2 = (tp ge 83n)*(tp le 95n)
let c4 = v(CK4)[1,nm]
let ck4max1 = vecmax(c4*w1)
let ck4max2 = vecmax(c4*w2)
let ck4_low_in_pd = (ck4max1 lt 0.2*vh)*(ck4max2 lt 0.2*vh)
echo "ck4_low_in_pd = $&ck4_low_in_pd"
* bench check: CK4 high when PD rises the second time
let sp = v(PD)[1,nm]
let sm = v(PD)[0,nm-1]
let wa = (sp ge vh)*(sm lt vh)*(tp ge 79n)
let ck4_at_pd = vecmax(c4*wa)
echo "ck4 at the second power-down (V): $&ck4_at_pd"

* power-down current, all three blocks
let itot = i(vs2c) + i(vdiv) + i(vgate)
let ia = (itot[1,nm] + itot[0,nm-1])/2
let w = (tp ge 87n)*(tp le 95n)
let idd_ua = -1e6*mean(ia*dt*w)/mean(dt*w)
echo "idd_ua = $&idd_ua"
let w = (tp ge 8n)*(tp le 15n)
let idd1 = -1e6*mean(ia*dt*w)/mean(dt*w)
echo "idd in the first power-down (uA): $&idd1"

* active currents at 0.40 V, EN low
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
