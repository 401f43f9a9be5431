* Clocked comparator, fresh decision each cycle

.subckt comparator VDD VSS VPK VTH IDET CK4 PD FS DET

* clocks
* slave on CK4, master on ck two stages later, so the slave closes before the master opens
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
* cks = (CK4 or ck) and not PD: evaluates two stages after CK4 rises, precharges four after it
* falls, once the master has closed; low (precharge, no current) in power-down
* sized for the tail and precharge gates, about 6 fF, in 50 ps at ss_cold
xmcks_n1 cks cksb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcks_n2 cks PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmcks_p1 cks1 PD VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xmcks_p2 cks cksb cks1 VDD sg13_lv_pmos w=1.6u l=0.13u

* preamplifier
* gain of about 6 ahead of the latch divides the latch's offset (13 mV sigma alone); it
* also keeps the latch's kickback off the hold cap and VTH
* pair: WL = 4 um2 a device (2 mV sigma), interdigitated, common centroid; apk follows VPK
xmpa_pk ath VPK atail VSS sg13_lv_nmos w=8u l=0.5u ng=4
xmpa_th apk VTH atail VSS sg13_lv_nmos w=8u l=0.5u ng=4
* tail: 20 uA, two units of the detector's 8u/2u diode at 10 uA; off with IDET at VSS in power-down
xmpa_t1 atail IDET afoot VSS sg13_lv_nmos w=8u l=2u ng=4
xmpa_t2 atail IDET afoot VSS sg13_lv_nmos w=8u l=2u ng=4
* footer: the long tail devices leak 0.4 uA at ff_hot with their gates at VSS; L 0.13 um leaks least
xmpa_f afoot pdb VSS VSS sg13_lv_nmos w=2u l=0.13u
* loads: 20 kohm, 0.2 V drop: latch pair near VDD - 0.2 V; with about 25 fF a kick settles in the
* 0.8 ns precharge; matched, beside each other
xrpa_pk VDD apk VSS rhigh w=0.5u l=7.1u b=0
xrpa_th VDD ath VSS rhigh w=0.5u l=7.1u b=0
* kick absorbers: 20 fF each, ten times the latch pair's gate-drain capacitance
xcpa_pk apk VSS cap_cmim w=3.6u l=3.6u
xcpa_th ath VSS cap_cmim w=3.6u l=3.6u

* strongarm latch
* tail: 2 um pulls the pair's source down within the first 100 ps of evaluation
xmtail tail cks VSS VSS sg13_lv_nmos w=2u l=0.13u
* pair: 1.5 x 0.2 um, short for speed; its offset is divided by the preamplifier's gain of
* about 6; interdigitated, common centroid
xmin_pk p1 apk tail VSS sg13_lv_nmos w=1.5u l=0.2u
xmin_th p2 ath tail VSS sg13_lv_nmos w=1.5u l=0.2u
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
* static pd_n for the preamplifier's footer; minimum size
xmpdb_n pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmpdb_p pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* decision enable
* en = NOR(PD, FS): no decision counts while the fast start holds the core, which cannot
* oscillate then; the converter's bias still settles and can pass stray ck4 edges, and the
* IDET node behind the preamplifier's tail charges for several ns after release;
* series PMOS at L 0.2 um, the one off in power-down
xmen_n1 en PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmen_n2 en FS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmen_p1 enx PD VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xmen_p2 en FS enx VDD sg13_lv_pmos w=0.6u l=0.2u

* master latch
* samples d while ck is high (gates minimum size); an undecided cycle leaves d low: no detection
* mb = NAND(m, en) is the inverted decision, high (no detection) in power-down and until en
xmtg1_n d ck m VSS sg13_lv_nmos w=0.3u l=0.13u
xmtg1_p d ckmb m VDD sg13_lv_pmos w=0.3u l=0.13u
xmmb_n1 mb m mb1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmmb_n2 mb1 en VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmmb_p1 mb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u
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
xcw17 apk VSS cparasitic c=2f
xcw18 ath VSS cparasitic c=2f
xcw19 atail VSS cparasitic c=1f
xcw20 afoot VSS cparasitic c=1f
xcw21 enx VSS cparasitic c=1f
xcw23 en VSS cparasitic c=1f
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
