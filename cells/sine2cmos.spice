* Tank sine to CMOS clock

.subckt sine2cmos VDD VSS TANK PD CK

* power-down header
* wide, as its drop (20 mV at ss_cold) costs gain; L 0.2 um holds the ff_hot leakage under 0.1 uA
xmhd vdda PD VDD VDD sg13_lv_pmos w=16u l=0.2u ng=8

* bias reference
* I = (VDD - Vgs)/R: 15 uA at tt, 11 uA at ss_cold, 20 uA at ff_hot
* one operating point only, so no start-up circuit
xmref_sw ra PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 44 kohm; rppd, not rhigh, for its small spread over corner and temperature: more current at
* ss_cold, less at ff_hot, where the first stage's gain loads TANK
xrref ra nb VSS rppd w=0.5u l=85u b=0
* L 0.5 um for matching to xmbn2
xmbn1 nb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* PMOS bias: xmbp1 takes xmbn1's current; the stages mirror it in 0.5 um units
xmbn2 pb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmbp1 pb pb vdda VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS gate bias
* gate resistors return to pbf, not the diode: their swing would rectify in xmbp1 and pull pb down
* 6 kohm and 96 fF
xrpf pb pbf VSS rhigh w=0.5u l=2u b=0
xcpf pbf VSS cap_cmim w=8u l=8u

* power-down: pb, pbf and nb to VSS
* with vdda cut, pb and the PMOS gates behind it rest low: at release every PMOS starts hard on
* and pulls its node up, instead of a 0.6 V fall of its gate kicking the outputs below VSS
xmpd_pb pb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpd_nb nb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* fast-start timer
* fs shorts the first stage's gate resistors until x trips the first inverter (3.6 / 2.0 / 1.1 ns
* at ss_cold / tt / ff_hot); the inverters on vdda draw nothing in power-down, and fs and fsn float
* near VSS with every switch's terminals at VSS
* 45 kohm and 38 fF
xrfs vdda x VSS rhigh w=0.5u l=15u b=0
xcfs x VSS cap_cmim w=5u l=5u
* clears x within 1 ns of power-down
xmfs_rst x PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfi1n fs x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfi1p fs x vdda VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmfi2n fsn fs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfi2p fsn fs vdda VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* coupling caps
* 30 fF each, about four times the gate side: 0.8 of the swing arrives; TANK sees 12 to 13 fF
* top plates on TANK, bottom plates on the gate side
xcc TANK in cap_cmim w=4.5u l=4.5u
xcbp in VSS cparasitic c=1.5f
xccp TANK inp cap_cmim w=4.5u l=4.5u
xcbpp inp VSS cparasitic c=1.5f

* first stage
* push-pull, NMOS self-biased through rfb1, PMOS set from pb: moderate inversion even where
* Vthn + |Vthp| is VDD (ss_cold); three units, 44 uA at tt; narrow: its Cgd times the gain
* is most of TANK's load, so the gain is made in the later stages
xmn1 o1 in VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp1 o1 inp vdda VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

* first-stage gate resistors
* 150 kohm each: at 15 kohm rfb1 and 10 kohm rb1p, TANK was loaded with 2.6 kohm at ff_hot
* five 10 um segments, so the simulation sees their distributed C: about 16 uS on the gate at
* 2.5 GHz, and rfb1's far end, which carries the stage's gain, arrives attenuated tenfold
xrfb1a o1 f1a VSS rhigh w=0.5u l=10u b=0
xrfb1b f1a f1b VSS rhigh w=0.5u l=10u b=0
xrfb1c f1b f1c VSS rhigh w=0.5u l=10u b=0
xrfb1d f1c f1d VSS rhigh w=0.5u l=10u b=0
xrfb1e f1d in VSS rhigh w=0.5u l=10u b=0
xrb1pa pbf p1a VSS rhigh w=0.5u l=10u b=0
xrb1pb p1a p1b VSS rhigh w=0.5u l=10u b=0
xrb1pc p1b p1c VSS rhigh w=0.5u l=10u b=0
xrb1pd p1c p1d VSS rhigh w=0.5u l=10u b=0
xrb1pe p1d inp VSS rhigh w=0.5u l=10u b=0

* fast-start switches
* across rfb1 and rb1p while fs is high (through 150 kohm alone the first stage's gates take
* 5 to 8 ns to settle); small, as they load the gates
xmsfn o1 fs in VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsfp o1 fsn in VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmspn pbf fs inp VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmspp pbf fsn inp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* second stage
* three units; 24 fF couplings; 30 kohm rfb2 and 15 kohm rb2p: at 15 and 10 kohm (the feedback
* one times the stage's gain) they loaded o1, and the least swing for a clock at ss_cold was
* 123 mV, not 93 mV
xcc2n o1 in2n cap_cmim w=4u l=4u
xcc2p o1 in2p cap_cmim w=4u l=4u
xcbp2n in2n VSS cparasitic c=1.5f
xcbp2p in2p VSS cparasitic c=1.5f
xmn2 o2 in2n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp2 o2 in2p vdda VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xrfb2 o2 in2n VSS rhigh w=0.5u l=10u b=0
xrb2p pbf in2p VSS rhigh w=0.5u l=5u b=0

* third stage
* six units (87 uA at tt), wide: o3 swings over 0.9 V at ss_cold from 0.15 V on TANK
* resistors as the second stage's
xcc3n o2 in3n cap_cmim w=5.2u l=5.2u
xcc3p o2 in3p cap_cmim w=5.2u l=5.2u
xcbp3n in3n VSS cparasitic c=1.5f
xcbp3p in3p VSS cparasitic c=1.5f
xmn3 o3 in3n VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xmp3 o3 in3p vdda VDD sg13_lv_pmos w=3u l=0.13u ng=1
xrfb3 o3 in3n VSS rhigh w=0.5u l=10u b=0
xrb3p pbf in3p VSS rhigh w=0.5u l=5u b=0

* self-biased inverter
* AC coupled: o3 sits at the NMOS's Vgs with a lopsided swing, recentred here on the trip point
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
* o1, o2, o3, n4 low (their inputs follow through the feedback resistors), n5 high, CK low;
* the PMOS sources sit on the cut vdda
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
xcw17 x VSS cparasitic c=1f
xcw18 fs VSS cparasitic c=1f
xcw19 fsn VSS cparasitic c=1f
.ends
