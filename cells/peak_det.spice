* Tank peak detector and threshold

.subckt peak_det VDD VSS TANK IDET PD VPK VTH

* bleed reference
* 10 uA from the bias block; long L for a 4:1 mirror that holds over vpk and vrep
xmdio IDET IDET VSS VSS sg13_lv_nmos w=8u l=2u ng=4
* no current in power-down: hold the diode and its mirrors at VSS
xmpd_dio IDET PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* headers
* off in power-down; 2 um keeps the drop small under the charging peaks
xmhdr_pk hpk PD VDD VDD sg13_lv_pmos w=2u l=0.13u
xmhdr_rep hrep PD VDD VDD sg13_lv_pmos w=2u l=0.13u

* followers
* WL = 2 um2 for 2.8 mV sigma each; loads TANK with 7 fF; gate up to VDD + A, 1.82 V at ff_hot (R8)
* matched pair, beside each other, same orientation
xmfol hpk TANK VPK VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmrep hrep VDD vrep VSS sg13_lv_nmos w=4u l=0.5u ng=2

* bleeds
* one unit each (2.5 uA), matched to each other
xmbl_pk VPK IDET VSS VSS sg13_lv_nmos w=2u l=2u
xmbl_rep vrep IDET VSS VSS sg13_lv_nmos w=2u l=2u
* returns the divider current, so the replica carries the same current as the follower
xmbl_div vrep IDET VSS VSS sg13_lv_nmos w=1.5u l=2u

* hold cap
* 0.29 pF: 3.4 mV droop a tank cycle at 2.5 uA; bottom plate on VSS
xchold VPK VSS cap_cmim w=14u l=14u
* stale peak cleared in power-down (R3); 1 um empties 0.29 pF within 2 ns
xmrst VPK PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* threshold caps
* about the hold cap's 0.29 pF on VTH, so the comparator's kickback is nearly common mode
* 1:5 as the divider, so vth follows vrep at release instead of slewing down from VDD; beside xchold
xcth_t VDD VTH cap_cmim w=5.7u l=5.7u
xcth_b VTH vrep cap_cmim w=12.6u l=12.6u

* threshold divider
* vth = vrep + k (VDD - vrep), k = 1/6: twelve 17 kohm units, 0.2 Mohm (1.9 uA, returned by xmbl_div)
* interdigitated, a dummy at each end
xrt1 VDD t1 VSS rhigh w=0.5u l=5.64u b=0
xrt2 t1 t2 VSS rhigh w=0.5u l=5.64u b=0
xrt3 t2 t3 VSS rhigh w=0.5u l=5.64u b=0
xrt4 t3 t4 VSS rhigh w=0.5u l=5.64u b=0
xrt5 t4 t5 VSS rhigh w=0.5u l=5.64u b=0
xrt6 t5 t6 VSS rhigh w=0.5u l=5.64u b=0
xrt7 t6 t7 VSS rhigh w=0.5u l=5.64u b=0
xrt8 t7 t8 VSS rhigh w=0.5u l=5.64u b=0
xrt9 t8 t9 VSS rhigh w=0.5u l=5.64u b=0
xrt10 t9 VTH VSS rhigh w=0.5u l=5.64u b=0
xrb1 VTH b1 VSS rhigh w=0.5u l=5.64u b=0
xrb2 b1 vrep VSS rhigh w=0.5u l=5.64u b=0

* wire loads
xcw1 VPK VSS cparasitic c=3f
* vrep carries xcth_b's bottom plate
xcw2 vrep VSS cparasitic c=15f
* VTH carries xcth_t's bottom plate
xcw3 VTH VSS cparasitic c=6f
xcw4 hpk VSS cparasitic c=2f
xcw5 hrep VSS cparasitic c=2f
xcw6 IDET VSS cparasitic c=3f
.ends
