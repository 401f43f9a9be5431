* Clocked comparator, fresh decision each cycle

.subckt comparator VDD VSS VPK VTH CK4 PD DET

* clocks
* the slave runs on CK4 itself and the master on ck, two stages later, so the slave closes
* before the master opens; cks = (CK4 or ck) and not PD starts the evaluation two stages after
* CK4 rises and the precharge four stages after it falls, once the master has closed
* inverters: minimum size for their 2 to 3 fF loads, as the clock sets the power
xmckb_n ckb CK4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmckb_p ckb CK4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmck_n ck ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmck_p ck ckb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmckmb_n ckmb ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmckmb_p ckmb ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* cksb = NOR(CK4, ck), driving only cks's gates
xmcksb_n1 cksb CK4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmcksb_n2 cksb ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmcksb_p1 cksb1 ck VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xmcksb_p2 cksb CK4 cksb1 VDD sg13_lv_pmos w=0.8u l=0.13u
* cks = NOR(cksb, PD): low (precharge, no current) in power-down; sized for the tail and
* precharge gates, about 6 fF, in 50 ps at ss_cold
xmcks_n1 cks cksb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcks_n2 cks PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcks_p1 cks1 PD VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmcks_p2 cks cksb cks1 VDD sg13_lv_pmos w=1.6u l=0.13u

* strongarm latch
* tail: 2 um pulls the pair's source down within the first 100 ps of evaluation
xmtail tail cks VSS VSS sg13_lv_nmos w=2u l=0.13u
* pair: WL = 0.9 um2 gives 5.8 mV sigma (3.9 mV um Pelgrom a device); short for speed at
* ss_cold, where the common mode is only 0.7 V; interdigitated, common centroid
xmin_pk p1 VPK tail VSS sg13_lv_nmos w=3u l=0.3u ng=2
xmin_th p2 VTH tail VSS sg13_lv_nmos w=3u l=0.3u ng=2
* cross-coupled pair: 1 um resolves within 450 ps at ss_cold; their offset is divided by the
* pair's gain; matched, beside each other
xmln_a outn outp p1 VSS sg13_lv_nmos w=1u l=0.13u
xmln_b outp outn p2 VSS sg13_lv_nmos w=1u l=0.13u
xmlp_a outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u
xmlp_b outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u
* precharge of outputs and pair drains, so no decision carries into the next cycle;
* 0.3 um resets them within the 800 ps low phase at ss_cold
xmpre_on outn cks VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_op outp cks VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_p1 p1 cks VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_p2 p2 cks VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output buffers
* the same inverter on both latch outputs keeps their loads equal; d is high for vpk > vth
xmd_n d outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmd_p d outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmdx_n dx outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmdx_p dx outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* static pd_n for the master's clear; minimum size
xmpdb_n pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmpdb_p pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* master latch
* samples d while ck is high (gates minimum size); an undecided cycle leaves d low, so it
* reads as no detection;
* mb = NAND(m, pdb) is the inverted decision, high (no detection) in power-down
xmtg1_n d ck m VSS sg13_lv_nmos w=0.3u l=0.13u
xmtg1_p d ckmb m VDD sg13_lv_pmos w=0.3u l=0.13u
xmmb_n1 mb m mb1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmmb_n2 mb1 pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmmb_p1 mb pdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmmb_p2 mb m VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* weak feedback: long, so the input gate overrides it at once
xmmf_n mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.3u
xmmf_p mf mb VDD VDD sg13_lv_pmos w=0.3u l=0.3u
xmtg2_n mf ckmb m VSS sg13_lv_nmos w=0.3u l=0.13u
xmtg2_p mf ck m VDD sg13_lv_pmos w=0.3u l=0.13u

* slave latch
* transparent while CK4 is low; DET = NOR(s, PD) is low in power-down
xmtg3_n mb ckb s VSS sg13_lv_nmos w=0.3u l=0.13u
xmtg3_p mb CK4 s VDD sg13_lv_pmos w=0.3u l=0.13u
* output: drives a kit inverter and the wire to the sequencer
xmdet_n1 DET s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmdet_n2 DET PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmdet_p1 det1 PD VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xmdet_p2 DET s det1 VDD sg13_lv_pmos w=1.5u l=0.13u
* weak feedback: sf = not DET, which is s when running
xmsf_n sf DET VSS VSS sg13_lv_nmos w=0.3u l=0.3u
xmsf_p sf DET VDD VDD sg13_lv_pmos w=0.3u l=0.3u
xmtg4_n sf CK4 s VSS sg13_lv_nmos w=0.3u l=0.13u
xmtg4_p sf ckb s VDD sg13_lv_pmos w=0.3u l=0.13u

* wire loads
xcw1 ckb VSS cparasitic c=1f
xcw2 ck VSS cparasitic c=1f
xcw3 ckmb VSS cparasitic c=1f
xcw4 cks VSS cparasitic c=1f
xcw16 cksb VSS cparasitic c=1f
xcw5 tail VSS cparasitic c=1f
xcw6 p1 VSS cparasitic c=1f
xcw7 p2 VSS cparasitic c=1f
xcw8 outn VSS cparasitic c=1f
xcw9 outp VSS cparasitic c=1f
xcw10 d VSS cparasitic c=1f
xcw11 m VSS cparasitic c=1f
xcw12 mb VSS cparasitic c=1f
xcw13 s VSS cparasitic c=1f
xcw15 dx VSS cparasitic c=1f
xcw14 DET VSS cparasitic c=2f
.ends
