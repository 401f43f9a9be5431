* Peak detector and comparator

.param famp=2.5e9 fck=625e6

* supplies: one for each block under test, one for the bench
vdd vdd 0 {vdd}
vddpk vddpk 0 {vdd}
vddcmp vddcmp 0 {vdd}
ehalf vhalf 0 vdd 0 0.5

* tank: sine about VDD with a PWL envelope, through 100 ohm
venv env 0 pwl(0 0 15n 0 126n 0.5 140n 0.5 160n 0.05 240n 0.05)
btank tsrc 0 v = {vdd} + v(env)*sin(2*pi*famp*time)
rtank tsrc tank 100

* power-down through a kit inverter
vpdn pdn 0 pwl(0 0 10n 0 10.1n {vdd} 205n {vdd} 205.1n 0)
xipd pd pdn vdd 0 sg13g2_inv_1

* fast start through a kit inverter, over before the swing nears the detection level
vfsn fsn 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
xifs fs fsn vdd 0 sg13g2_inv_1

* IDET: 10 uA with 1 Mohm in parallel, off in power-down
iidet vdd idet pwl(0 0 10n 0 11n 10u 205n 10u 206n 0)
ridet vdd idet 1meg

* CK4: 625 MHz through a kit NOR that holds it low in power-down
vckn ckn 0 pulse({vdd} 0 0.3n 50p 50p {0.5/fck-50p} {1/fck})
xnck ck4 ckn pd vdd 0 sg13g2_nor2_1

* blocks under test
xpk vddpk 0 tank idet pd vpk vth peak_det
xcmp vddcmp 0 vpk vth idet ck4 pd fs det comparator

* DET load: a kit inverter
xidet detb det vdd 0 sg13g2_inv_1

.ic v(vpk)=0.9
.save v(det) v(env) v(vpk) v(vth) v(xpk.vrep) v(tank) v(xpk.hpk) v(vhalf) i(vddpk) i(vddcmp)
* steps of up to 10 ps; at 5 ps the figures move by less than their rows need (design notes)
.tran 5p 225n 0 10p

.control
run
let vh = v(vhalf)[0]
* first DET rise after release, and the envelope there
let t_det_s = -1
meas tran t_det_s when v(det)=v(vhalf) rise=1 from=10n
if t_det_s > 0
  meas tran det_amp_v find v(env) at=t_det_s
end
* DET after the drop (vpk falls only as fast as the bleed, 8 mV/ns)
meas tran det_drop_max_v max v(det) from=190n to=200n
let det_low_after_drop = 0
if t_det_s > 0
  if det_drop_max_v < vh
    let det_low_after_drop = 1
  end
end
print det_low_after_drop
* levels
meas tran vth_v avg v(vth) from=110n to=115n
meas tran vrep_v avg v(xpk.vrep) from=110n to=115n
meas tran vpk_v avg v(vpk) from=110n to=115n
meas tran vpk_pd_v find v(vpk) at=9.9n
* power-down: DET low, supply current
meas tran det_pd1 max v(det) from=0 to=10n
meas tran det_pd2 max v(det) from=207n to=225n
let det_pd_max_v = max(det_pd1, det_pd2)
print det_pd_max_v
meas tran ipk_pd avg i(vddpk) from=5n to=9.5n
meas tran icmp_pd avg i(vddcmp) from=5n to=9.5n
let idd_ua = -(ipk_pd + icmp_pd)*1e6
print idd_ua
* active currents
meas tran ipk_act avg i(vddpk) from=100n to=115n
meas tran icmp_act avg i(vddcmp) from=100n to=115n
let iact_pk_ua = -ipk_act*1e6
let iact_cmp_ua = -icmp_act*1e6
print iact_pk_ua iact_cmp_ua
* follower stress (bulk at VSS)
let vgs = v(tank) - v(vpk)
let vgd = v(tank) - v(xpk.hpk)
meas tran fol_vgs_max_v max vgs
meas tran fol_vgd_max_v max vgd
meas tran fol_vgb_max_v max v(tank)
write det.raw v(det) v(env) v(vpk) v(vth) v(xpk.vrep) v(tank)
.endc

.end
