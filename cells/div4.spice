* TSPC divide by four

.subckt div4 VDD VSS CK PD CK4

* first divider, clocked by CK at 2.5 GHz
* TSPC flop with its output qa fed back to D
* input stage: a = !qa while CK is low
xmp1a xa qa VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmp2a a CK xa VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn1a a qa VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
* precharge stage: b precharged while CK is low, b = !a while high
xmp3a b CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn2a b a ya VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn3a ya CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* output stage: qa = !b while CK is high
xmp4a qa b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn4a qa CK za VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn5a za b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* second divider, clocked by qa at 1.25 GHz
* a smaller flop: half the rate, a light load on qa
xmp1b xb qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmp2b c qa xb VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn1b c qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp3b d qa VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
* qb rises two gates after qa but falls one gate after it: a fast d
* discharge and pull-up and a slower pull-down even out CK4's duty
xmn2b d c yb VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn3b yb qa VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp4b qb d VDD VDD sg13_lv_pmos w=1.25u l=0.13u ng=1
xmn4b qb qa zb VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xmn5b zb d VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1

* power-down reset
* qa and qb low; CK is held low by sine2cmos, so a, b, c, d settle static
* and no pull-up fights these switches once CK has stopped
xmrsa qa PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrsb qb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* output buffer
* non-inverting, so CK4 follows qb and is low in power-down
* sized for about 50 fF: comparator, sequencer and clk_gate
xmnb1 qbn qb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xmpb1 qbn qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
xmnb2 CK4 qbn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
xmpb2 CK4 qbn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* wire loads
xcw1 a VSS cparasitic c=1f
xcw2 b VSS cparasitic c=1f
xcw3 qa VSS cparasitic c=2f
xcw4 c VSS cparasitic c=1f
xcw5 d VSS cparasitic c=1f
xcw6 qb VSS cparasitic c=1f
xcw7 qbn VSS cparasitic c=1f
.ends
