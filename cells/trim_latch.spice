* Trim code latch and switch drivers

.subckt trim_latch VDD VSS PD LE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 S0 S1 S2 S3 S4 S5 PDBT
* transparent while LE is high, holding while it is low: the macro ties LE to its stretched pd, so a
* new code takes effect at the next release; a deck that starts from a running operating point holds
* LE high, since no DC solution knows what a holding latch holds
* S5 is the inverted TRIM5 (TRIM all low is the centre code 100000)
* in power-down (PD high) S0 to S5 and PDBT are low, so no node of the bank has a voltage across it
* nine devices a bit: a pass gate into a keeper whose feedback inverter is weak, so the open pass
* gate overrides it and the operating point is the pin's, and one driver stage

* latch clock
xmlei_n lei LE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmlei_p lei LE VDD VDD sg13_lv_pmos w=0.3u l=0.2u

* the bank's pull-up return and the drivers' supply
* 3 um: charges up to 0.4 pF of switch gates through the drivers within a few ns of release;
* L 0.2 um: off in power-down, it leaks a quarter of L 0.13 um at ff_hot
xmpdbt_n PDBT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmpdbt_p PDBT PD VDD VDD sg13_lv_pmos w=3u l=0.2u

* bit 0
* pass gate, open while LE is high; 0.3 um against the keeper's 0.15/1 um
xmtn0 q0 LE TRIM0 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp0 q0 lei TRIM0 VDD sg13_lv_pmos w=0.3u l=0.2u
* forward inverter: minimum width, NMOS at L 0.13 um and PMOS at 0.2 um, which leak least
xmin0 qb0 q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip0 qb0 q0 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
* weak feedback inverter: W/L 0.15 against the pass gate NMOS's 2.3, so the open pass gate
* overrides it; L 1 um leaks least
xmkn0 q0 qb0 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp0 q0 qb0 VDD VDD sg13_lv_pmos w=0.15u l=1u
* switch driver from qb (S0 = TRIM0): PMOS from PDBT, so S_k cannot rise in power-down, where
* the small NMOS on PD holds it low; the pull-down is 1 um a unit of its bit (700 ohm a unit),
* so the off switch's gate stays at AC ground: 4 kohm on the MSB's 30 fF of gate-drain overlap
* would cost 30 uS at TANK
xmdp0 S0 qb0 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn0 S0 qb0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmdpd0 S0 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 1
xmtn1 q1 LE TRIM1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp1 q1 lei TRIM1 VDD sg13_lv_pmos w=0.3u l=0.2u
xmin1 qb1 q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip1 qb1 q1 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xmkn1 q1 qb1 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp1 q1 qb1 VDD VDD sg13_lv_pmos w=0.15u l=1u
xmdp1 S1 qb1 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn1 S1 qb1 VSS VSS sg13_lv_nmos w=2u l=0.13u
xmdpd1 S1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 2
xmtn2 q2 LE TRIM2 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp2 q2 lei TRIM2 VDD sg13_lv_pmos w=0.3u l=0.2u
xmin2 qb2 q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip2 qb2 q2 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xmkn2 q2 qb2 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp2 q2 qb2 VDD VDD sg13_lv_pmos w=0.15u l=1u
xmdp2 S2 qb2 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn2 S2 qb2 VSS VSS sg13_lv_nmos w=4u l=0.13u
xmdpd2 S2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 3
xmtn3 q3 LE TRIM3 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp3 q3 lei TRIM3 VDD sg13_lv_pmos w=0.3u l=0.2u
xmin3 qb3 q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip3 qb3 q3 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xmkn3 q3 qb3 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp3 q3 qb3 VDD VDD sg13_lv_pmos w=0.15u l=1u
xmdp3 S3 qb3 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn3 S3 qb3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmdpd3 S3 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 4
xmtn4 q4 LE TRIM4 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp4 q4 lei TRIM4 VDD sg13_lv_pmos w=0.3u l=0.2u
xmin4 qb4 q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip4 qb4 q4 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xmkn4 q4 qb4 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp4 q4 qb4 VDD VDD sg13_lv_pmos w=0.15u l=1u
xmdp4 S4 qb4 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn4 S4 qb4 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmdpd4 S4 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 5, inverted
xmtn5 q5 LE TRIM5 VSS sg13_lv_nmos w=0.3u l=0.13u
xmtp5 q5 lei TRIM5 VDD sg13_lv_pmos w=0.3u l=0.2u
xmin5 qb5 q5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmip5 qb5 q5 VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xmkn5 q5 qb5 VSS VSS sg13_lv_nmos w=0.15u l=1u
xmkp5 q5 qb5 VDD VDD sg13_lv_pmos w=0.15u l=1u
* driver from q5, so S5 = not TRIM5
xmdp5 S5 q5 PDBT VDD sg13_lv_pmos w=1u l=0.13u
xmdn5 S5 q5 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
xmdpd5 S5 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
xw_lei lei VSS cparasitic c=3f
xw_pdbt PDBT VSS cparasitic c=10f
xw_q0 q0 VSS cparasitic c=1f
xw_qb0 qb0 VSS cparasitic c=1f
xw_q1 q1 VSS cparasitic c=1f
xw_qb1 qb1 VSS cparasitic c=1f
xw_q2 q2 VSS cparasitic c=1f
xw_qb2 qb2 VSS cparasitic c=1f
xw_q3 q3 VSS cparasitic c=1f
xw_qb3 qb3 VSS cparasitic c=1f
xw_q4 q4 VSS cparasitic c=1f
xw_qb4 qb4 VSS cparasitic c=1f
xw_q5 q5 VSS cparasitic c=1f
xw_qb5 qb5 VSS cparasitic c=1f
* S0 to S5: routes to the bank's switches and pull-ups
xw_s0 S0 VSS cparasitic c=5f
xw_s1 S1 VSS cparasitic c=5f
xw_s2 S2 VSS cparasitic c=5f
xw_s3 S3 VSS cparasitic c=5f
xw_s4 S4 VSS cparasitic c=5f
xw_s5 S5 VSS cparasitic c=5f
.ends trim_latch
