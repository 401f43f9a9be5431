* Modified Colpitts core, loop opened at M1's gate

.subckt osc_loop VDD VSS TANK G1 FB VBG VTG PD FS
* G1 apart from FB, so the loop bench opens the loop there with M1's gate load; osc_core joins them

* pair
* 240 um: margin 2.5 at ff_hot on R_eff of about 700 ohm with the least gate and drain C
* L 0.18 um: ro 3.5 kohm (3.1 at 0.13 um; the halo holds ro near 4 kohm even at 0.3 um)
* common centroid ABBA, dummies at both ends; 24 fingers of 10 um; bias replicas 24 um, same density
xm1 VDD G1 tail VSS sg13_lv_nmos w=240u l=0.18u ng=24
xm2 TANK g2 tail VSS sg13_lv_nmos w=240u l=0.18u ng=24

* tail mirror
* 20 units of the 50 uA reference: I_B = 1.0 mA for A = 0.44 V on the extracted core
* L 0.5 um for I_B within 5%; one 16 um finger each, as the reference; one row, a dummy at each end
xmtail1 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail2 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail3 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail4 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail5 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail6 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail7 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail8 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail9 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail10 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail11 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail12 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail13 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail14 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail15 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail16 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail17 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail18 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail19 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1
xmtail20 tail VTG foot VSS sg13_lv_nmos w=16u l=0.5u ng=1

* footer
* stack: open in power-down, so the sources above rise and their Vgs go negative
* 3 um a tail unit, about 11 mV at I_B, as the reference's footer, so the drop does not move I_B
* L 0.13 um leaks least per um of the lv NMOS (longer L leaks more, up to 1 um)
xmfoot foot pdn VSS VSS sg13_lv_nmos w=60u l=0.13u ng=6
* local PD inverter for the footer gate; PMOS L 0.2 um leaks a quarter of L 0.13 um
xmpdi_n pdn PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdi_p pdn PD VDD VDD sg13_lv_pmos w=2u l=0.2u

* feedback divider
* C1 4.1 pF; bottom plate on the divider node so that its substrate C joins C2
xc1 TANK FB cap_cmim w=52u l=52u
* C2 sets f at tt on the extracted core, with the trim bank at its centre code on TANK and M1's gate,
* plates and switch junctions on FB
* M1's gate (part of it bootstrapped by the tail) is most of C2
xc2 FB VSS cap_cmim w=7.43u l=7.43u

* gate bias
* RB1 40 kohm at bcs: seen through (1 + C2/C1)^2 it loads the tank with 53 kohm
xrb1 VBG FB VSS rhigh w=1u l=40u b=0
* RB2 20 kohm: only holds g2 at VBG, CB holding it at AC ground; a late g2 draws little from VBG
xrb2 VBG g2 VSS rhigh w=1u l=15u b=0
* CB 5 pF, about 14 (Cgs2 + Cgd2), M2's AC ground; larger raises loop gain but leaves g2
* short of VBG when the fast start ends at ss_cold
xcb g2 VSS cap_cmim w=58u l=58u

* fast start
* local FS inverter: PMOS for the PMOS switches' 0.1 pF of gates; NMOS 1 um, it leaks in power-down
xmfsi_n fsn FS VSS VSS sg13_lv_nmos w=1u l=0.13u
xmfsi_p fsn FS VDD VDD sg13_lv_pmos w=4u l=0.13u
* switches across RB1, RB2 while FS is high: NMOS from VSS, PMOS near VBG (NMOS out of Vgs at ss_cold)
* 40u/80u: both weak near 0.6 V at ss_cold, for g1 (C1 + C2, 4.8 pF) and g2 (CB, 5 pF)
xmfs1n FB FS VBG VSS sg13_lv_nmos w=40u l=0.13u ng=4
xmfs1p FB fsn VBG VDD sg13_lv_pmos w=80u l=0.13u ng=8
xmfs2n g2 FS VBG VSS sg13_lv_nmos w=40u l=0.13u ng=4
xmfs2p g2 fsn VBG VDD sg13_lv_pmos w=80u l=0.13u ng=8

* power-down
* no gate floats: tail gates and both pair gates (through RB1, RB2) go to VSS
xmpd_vtg VTG PD VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpd_vbg VBG PD VSS VSS sg13_lv_nmos w=2u l=0.13u

.ends osc_loop
