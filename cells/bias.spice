* Core bias and fast start

.subckt bias VDD VSS IREF PD_N VTG VBG IDET PD PDB FS

* reference, VBG buffer and detector mirror
* the buffer's feedback input (VFB) joins VBG; its boost runs on fsr, the fast start after release
xref VDD VSS IREF VTG VBG VBG IDET PD PDB fsr bias_ref

* power-down stretcher
* PD = NAND(PD_N, sth): high at once, and 13.5 / 9.4 / 7.0 ns (ss_cold / tt / ff_hot) after PD_N
* rises, however short the pulse, so ct, vpk, both gates and every latch reach their reset states;
* a long power-down is lengthened by the stretch, never more
xmsq_n pdq PD_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsq_p pdq PD_N VDD VDD sg13_lv_pmos w=2u l=0.13u
* st: emptied to under 20 mV by a 0.5 ns pulse at ss_cold, refilled through 15.6 kohm;
* PMOS L 0.2 um, off in power-down
xmst_n st pdq VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmst_p stp pdq VDD VDD sg13_lv_pmos w=2u l=0.2u
* rppd, not rhigh: +-10 % and 170 ppm/K against +-25 % and -2300 ppm/K
xrst stp st VSS rppd w=0.5u l=30u b=0
* 0.4 pF
xcst st VSS cap_cmim w=16.3u l=16.3u
* Schmitt trigger on st's slow ramp, so PD falls once
xmss_p1 ssp st VDD VDD sg13_lv_pmos w=1u l=0.13u
xmss_p2 stb st ssp VDD sg13_lv_pmos w=1u l=0.13u
xmss_n2 stb st ssn VSS sg13_lv_nmos w=0.5u l=0.13u
xmss_n1 ssn st VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmss_nf VDD stb ssn VSS sg13_lv_nmos w=0.5u l=0.13u
xmss_pf VSS stb ssp VDD sg13_lv_pmos w=0.5u l=0.2u
xmsth_n sth stb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmsth_p sth stb VDD VDD sg13_lv_pmos w=1u l=0.2u
* PD driver; its NMOS stack is off in power-down
xmpd_p1 PD PD_N VDD VDD sg13_lv_pmos w=3u l=0.13u
xmpd_p2 PD sth VDD VDD sg13_lv_pmos w=3u l=0.13u
xmpd_n1 PD PD_N pdn1 VSS sg13_lv_nmos w=2u l=0.13u
xmpd_n2 pdn1 sth VSS VSS sg13_lv_nmos w=2u l=0.13u

* PDB, high when running; PMOS L 0.2 um: the off PMOS leaks a quarter of L 0.13 um at ff_hot
xmpdbi_n PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdbi_p PDB PD VDD VDD sg13_lv_pmos w=3u l=0.2u

* fast-start timer
* FS = NOR(ctb, pdq): high through the stretch, where VBG's pull-down empties g2 and FB, and for
* bias start + C (VDD - trip) / 10 uA after release; low while PD_N is low, so 80 um of switch
* gate do not leak; ct stays at VSS while running, so no second fast start before a power-down
* 0.76 pF: FS 54 / 46 / 41 ns from release at ss_cold / tt / ff_hot, at least 1.2 times the
* 32 ns that ss_cold needs for VBG and both gates to come within 5 mV of their value
xcfs ct VSS cap_cmim w=22.5u l=22.5u
* precharge in power-down, within 2.5 ns at ss_cold
xmpc_ct ct PDB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* timer sink: a fifth of a tail unit, with its footer at the tail's density
xmtm ct VTG tmf VSS sg13_lv_nmos w=3.2u l=0.5u
xmtmf tmf PDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* threshold inverter, trip near VDD/2
xmcti_n ctb ct VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcti_p ctb ct VDD VDD sg13_lv_pmos w=1.5u l=0.2u
* FS drives the core's gate switches (80 um of NMOS gate and the local inverter, 0.15 pF);
* series PMOS at L 0.2 um: the one off in power-down leaks a quarter of L 0.13 um
xmfs_n1 FS ctb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmfs_n2 FS pdq VSS VSS sg13_lv_nmos w=1u l=0.13u
xmfs_p1 fsx pdq VDD VDD sg13_lv_pmos w=4u l=0.2u
xmfs_p2 FS ctb fsx VDD sg13_lv_pmos w=4u l=0.2u
* fsr = NOR(ctb, PD), the buffer's boost from release to the end of FS; low in power-down,
* where the open boost switch keeps the input pair's stack
xmfsr_n1 fsr ctb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmfsr_n2 fsr PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmfsr_p1 fsrx PD VDD VDD sg13_lv_pmos w=2u l=0.2u
xmfsr_p2 fsr ctb fsrx VDD sg13_lv_pmos w=2u l=0.2u

* wire loads
* with the cmim bottom plates (xcfs, xcst) to substrate
xcw_ct ct VSS cparasitic c=15f
xcw_ctb ctb VSS cparasitic c=2f
xcw_tmf tmf VSS cparasitic c=1f
xcw_fsrx fsrx VSS cparasitic c=1f
xcw_fsr fsr VSS cparasitic c=2f
xcw_fs FS VSS cparasitic c=2f
xcw_fsx fsx VSS cparasitic c=1f
xcw_pd PD VSS cparasitic c=3f
xcw_pdb PDB VSS cparasitic c=3f
xcw_pdq pdq VSS cparasitic c=1f
xcw_st st VSS cparasitic c=8f
xcw_stp stp VSS cparasitic c=1f
xcw_stb stb VSS cparasitic c=1f
xcw_sth sth VSS cparasitic c=1f
xcw_pdn1 pdn1 VSS cparasitic c=1f
.ends bias

.subckt bias_ref VDD VSS IREF VTG VBG VFB IDET PD PDB FS
* VFB apart from VBG, so the vbgbuf bench opens the loop there with the input's load; bias joins them

* reference switch
* NMOS: the pin sits at VTG (0.3 to 0.6 V over the corners) while running
* three in series: 0.03 uA at ff_hot, pin pulled to VDD by the source's 1 Mohm (R5, limit 0.05)
* L 0.25 um: 0.13 um leaks least but its halo Vth puts the pin above 1 V at ss_cold, 0.5 um leaks
* 0.07 uA as a pair; pin 0.56 V at ss_cold
xmsw1 nsw1 PDB IREF VSS sg13_lv_nmos w=10u l=0.25u ng=2
xmsw2 nsw2 PDB nsw1 VSS sg13_lv_nmos w=10u l=0.25u ng=2
xmsw3 VTG PDB nsw2 VSS sg13_lv_nmos w=10u l=0.25u ng=2

* cascoded reference diode, wide-swing
* cascode: pair replica (2 x 240u/0.18u / 20) on vbgr, so nref stands for the core's tail node
xmrep VTG vbgr nref VSS sg13_lv_nmos w=24u l=0.18u ng=2
* one tail unit (tail/ref = 20)
xmref nref VTG nfr VSS sg13_lv_nmos w=16u l=0.5u ng=1
* footer: 3 um, a tail unit's share of the core's 60 um footer, so I_B does not move with its drop
xmfoot_ref nfr PDB VSS VSS sg13_lv_nmos w=3u l=0.13u

* gate bias replica
* 50 uA, pair replica (24u/0.18u, same density) on 4.4 kohm: vbgr = Vgs(pair) + 0.22 V, so the
* tail keeps Vdsat + 50 mV with one side carrying all of I_B; vbgr charged within 3 ns of release
xmrep2 vbgr vbgr nr2 VSS sg13_lv_nmos w=24u l=0.18u ng=2
xrr2 nr2 VSS VSS rhigh w=1u l=3.2u b=0

* VBG buffer, input stage
* current-mirror OTA: VBG the one high-impedance node, its gate caps the dominant pole in both FS states
* pair wide, sources above the boost devices' Vdsat; 5 uA a side standing, 155 uA while FS runs
xmia na VFB ncm VSS sg13_lv_nmos w=32u l=0.5u ng=4
xmib nb vbgr ncm VSS sg13_lv_nmos w=32u l=0.5u ng=4
xmla na na VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2
xmlb nb nb VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2
* a fifth of a tail unit: 10 uA
xmit ncm VTG nfi VSS sg13_lv_nmos w=3.2u l=0.5u
* footer at the tail's density: in power-down it stops the input pair's leakage into ncm
xmfoot_it nfi PDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* six units more while FS runs (300 uA): the output then sources up to 1.2 mA
xmit_sw ncm FS nits VSS sg13_lv_nmos w=20u l=0.13u ng=4
xmitb1 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmitb2 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmitb3 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmitb4 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmitb5 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmitb6 nits VTG VSS VSS sg13_lv_nmos w=16u l=0.5u ng=1

* VBG buffer, output
* B = 4: side b sources 4 i_b into VBG, side a sinks 4 i_a through an NMOS mirror
xmpo VBG nb VDD VDD sg13_lv_pmos w=32u l=0.2u ng=8
xmpa2 nd na VDD VDD sg13_lv_pmos w=8u l=0.2u ng=2
xmnd nd nd VSS VSS sg13_lv_nmos w=4u l=0.2u
xmno VBG nd VSS VSS sg13_lv_nmos w=16u l=0.2u ng=4
* 1 pF: holds the output pole low with FS off, where RB1 hides C1 and C2
xcvbg VBG VSS cap_cmim w=26u l=26u

* detector current
* two fifths of a unit (20 uA) into a wide-swing cascoded PMOS mirror: 2:1 to IDET, 2:5 to vbgr
xmdn pb VTG nfd VSS sg13_lv_nmos w=6.4u l=0.5u
* footer at the tail's density: pb sits at VDD in power-down, and xmdn alone leaks 0.25 uA at ff_hot
xmfoot_dn nfd PDB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* 10 kohm x 20 uA = 0.2 V: Vsd of the mirror devices, under |Vth| so the cascodes saturate
xrdet pa pb VSS rhigh w=0.5u l=3.6u b=0
xmp1 pc1 pa VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
xmp1c pa pb pc1 VDD sg13_lv_pmos w=4u l=0.5u ng=2
xmp2 pc2 pa VDD VDD sg13_lv_pmos w=2u l=0.5u
xmp2c IDET pb pc2 VDD sg13_lv_pmos w=2u l=0.5u
xmp3 pc3 pa VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
xmp3c vbgr pb pc3 VDD sg13_lv_pmos w=10u l=0.5u ng=5

* power-down
* reference, tail gates and VBG at VSS; buffer and detector mirror gates at VDD
xmpd_vbgr vbgr PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpd_vtg VTG PD VSS VSS sg13_lv_nmos w=1u l=0.13u
* 16 um: with FS high through the stretch it also empties g2 and FB (about 11 pF), 6.5 ns at ss_cold
xmpd_vbg VBG PD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmpu_na na PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpu_nb nb PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpd_nd nd PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpu_pa pa PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpu_pb pb PDB VDD VDD sg13_lv_pmos w=1u l=0.13u

* wire loads
* with the cmim bottom plate (xcvbg) to substrate
xcw_vbgr vbgr VSS cparasitic c=3f
xcw_nref nref VSS cparasitic c=3f
xcw_nsw1 nsw1 VSS cparasitic c=2f
xcw_nsw2 nsw2 VSS cparasitic c=2f
xcw_nr2 nr2 VSS cparasitic c=2f
xcw_vtg VTG VSS cparasitic c=10f
xcw_vbg VBG VSS cparasitic c=10f
xcw_na na VSS cparasitic c=2f
xcw_nb nb VSS cparasitic c=2f
xcw_nd nd VSS cparasitic c=2f
xcw_ncm ncm VSS cparasitic c=2f
xcw_nits nits VSS cparasitic c=5f
xcw_cvbg VBG VSS cparasitic c=10f
xcw_pa pa VSS cparasitic c=2f
xcw_pb pb VSS cparasitic c=2f
xcw_nfr nfr VSS cparasitic c=1f
xcw_nfi nfi VSS cparasitic c=1f
xcw_nfd nfd VSS cparasitic c=1f
.ends bias_ref
