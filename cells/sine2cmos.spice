* Tank sine to CMOS clock

.subckt sine2cmos VDD VSS TANK PD CK

* power-down header
* feeds the mirror diode, the three stages and the self-biased inverter
* wide: its drop (20 mV at ss_cold) costs gain there; L 0.2 um holds the
* ff_hot leakage of the block under 0.1 uA
xmhd vdda PD VDD VDD sg13_lv_pmos w=16u l=0.2u ng=8

* bias reference
* rhigh and an NMOS diode: I = (VDD - Vgs)/R, 16 uA at tt, 10 uA at ss_cold;
* one operating point only, so no start-up circuit is needed
xmref_sw ra PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 44 kohm at tt
xrref ra nb VSS rhigh w=0.5u l=15u b=0
* L 0.5 um for matching to xmbn2
xmbn1 nb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* PMOS bias: xmbp1 takes xmbn1's current; the stages mirror it
xmbn2 pb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmbp1 pb pb vdda VDD sg13_lv_pmos w=1u l=0.13u ng=1

* power-down: pb and nb to VSS
* with vdda cut, pb and the PMOS gates behind it rest low: at release every
* PMOS starts hard on and pulls its node up, instead of a 0.6 V fall of its
* gate kicking the outputs below VSS
xmpd_pb pb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd_nb nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* coupling caps
* top plates on TANK, bottom plates on the gate side; 54 fF each, about four
* times the gate side, so 0.9 of the swing arrives; TANK sees 15 to 17 fF
xcc TANK in cap_cmim w=6u l=6u
xcbp in VSS cparasitic c=1.5f
xccp TANK inp cap_cmim w=6u l=6u
xcbpp inp VSS cparasitic c=1.5f

* first stage
* push-pull: NMOS self-biased through rfb1, PMOS current set from pb, so
* both devices are in moderate inversion even where Vthn + |Vthp| is VDD
* (ss_cold); four times xmbp1, 64 uA at tt without swing
xmn1 o1 in VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
xmp1 o1 inp vdda VDD sg13_lv_pmos w=4u l=0.13u ng=2
* 15 kohm: the bias settles within 5 ns of release
xrfb1 o1 in VSS rhigh w=0.5u l=5u b=0
* 10 kohm: the PMOS gate follows pb within 1 ns
xrb1p pb inp VSS rhigh w=0.5u l=3.4u b=0

* second stage
* as the first at three quarters of its current; 40 fF couplings, four
* times the gate side
xcc2n o1 in2n cap_cmim w=5.2u l=5.2u
xcc2p o1 in2p cap_cmim w=5.2u l=5.2u
xcbp2n in2n VSS cparasitic c=1.5f
xcbp2p in2p VSS cparasitic c=1.5f
xmn2 o2 in2n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp2 o2 in2p vdda VDD sg13_lv_pmos w=3u l=0.13u ng=1
xrfb2 o2 in2n VSS rhigh w=0.5u l=5u b=0
xrb2p pb in2p VSS rhigh w=0.5u l=3.4u b=0

* third stage
* as the second; its swing at 0.15 V peak in is about 0.85 V at ss_cold
xcc3n o2 in3n cap_cmim w=5.2u l=5.2u
xcc3p o2 in3p cap_cmim w=5.2u l=5.2u
xcbp3n in3n VSS cparasitic c=1.5f
xcbp3p in3p VSS cparasitic c=1.5f
xmn3 o3 in3n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp3 o3 in3p vdda VDD sg13_lv_pmos w=3u l=0.13u ng=1
xrfb3 o3 in3n VSS rhigh w=0.5u l=5u b=0
xrb3p pb in3p VSS rhigh w=0.5u l=3.4u b=0

* self-biased inverter
* o3's DC level is the NMOS's Vgs, not an inverter's trip point, and its
* swing is lopsided: AC coupling recentres it on this inverter's trip point
xcc4 o3 in4 cap_cmim w=5.2u l=5.2u
xcbp4 in4 VSS cparasitic c=1.5f
* small: it only drives the next inverter
xmn4 n4 in4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp4 n4 in4 vdda VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 60 kohm, input corner far below 2.5 GHz
xrfb4 n4 in4 VSS rhigh w=0.5u l=20u b=0

* inverters
* the last drives div4's first stage and the wire to it
xmn5 n5 n4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp5 n5 n4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmn6 CK n5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp6 CK n5 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* power-down pulldowns
* o1, o2, o3 and n4 low (in, in2n, in3n, in4 follow through their feedback
* resistors), so n5 is high and CK low; the PMOS sources sit on the cut vdda
xmpd1 o1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd2 o2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd3 o3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd4 n4 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd5 CK PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
xcw0 TANK VSS cparasitic c=1f
xcw1 in VSS cparasitic c=1f
xcw16 inp VSS cparasitic c=1f
xcw2 o1 VSS cparasitic c=2f
xcw3 o2 VSS cparasitic c=2f
xcw4 o3 VSS cparasitic c=2f
xcw5 in2n VSS cparasitic c=1f
xcw6 in2p VSS cparasitic c=1f
xcw7 in3n VSS cparasitic c=1f
xcw8 in3p VSS cparasitic c=1f
xcw9 n4 VSS cparasitic c=1f
xcw13 in4 VSS cparasitic c=1f
xcw14 n5 VSS cparasitic c=1f
xcw15 vdda VSS cparasitic c=4f
xcw10 pb VSS cparasitic c=2f
xcw11 nb VSS cparasitic c=1f
xcw12 ra VSS cparasitic c=1f
.ends
