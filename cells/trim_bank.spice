* Switched-MIM frequency trim bank

.subckt trim_bank TANK VSS PDB S0 S1 S2 S3 S4 S5
* bit k on (S_k high): its units join TANK to VSS; off: its node d_k is held at PDB
* every unit's top plate (PLUS) on TANK, its bottom plate on its bit's node d0 to d5

* sizes, one place each; chosen on the extracted bank (trimac at tt, ss_cold and ff_hot)
* unit MIM side: the least square above MIM.f's 1.30 um2, 2.17 fF at tt; drawn in a TANK sheet 0.4 um
* off, whose fringe adds 1.53 fF, so that one unit moves f by about 0.13 % and 31 units by 3.7 % at ff_hot
.param side=1.15u
* switch width per unit: 63 units on load TANK with 17.9 kohm at ss_cold; a wider switch adds junction
* to the off units and takes range
.param wunit=3.05u
* taken off every bit's switch: its junction stands in for the pull-up and the wiring that each bit
* carries whatever its size, so the carry into the MSB steps one mean step (0.996 to 1.015)
.param wpull=1.65u
* pull-up length: about 50 kohm while its bit is off
.param lpull=1u

* bit 0, 1 unit
xu0_1 TANK d0 cap_cmim w={side} l={side}
* switches: L 0.13 um, least on-resistance and least leakage per um of the lv NMOS; fingers in pairs,
* each pair's drain strip shared by its two fingers, one pair for eight units (bits 0 to 3 one pair),
* so that every bit's junction grows with its width
xsw0 d0 S0 VSS VSS sg13_lv_nmos w={1*wunit-wpull} l=0.13u ng=2
* pull-ups: PMOS on only while its bit is off (gate S_k), from PDB, so none draws current while
* its bit is on and all sit at 0 V with PDB in power-down; 0.15 um wide for the least capacitance,
* 50 kohm holds the MSB's node within 61 mV of PDB against its switch's leakage at ff_hot
xpu0 d0 S0 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

* bit 1, 2 units
xu1_1 TANK d1 cap_cmim w={side} l={side}
xu1_2 TANK d1 cap_cmim w={side} l={side}
xsw1 d1 S1 VSS VSS sg13_lv_nmos w={2*wunit-wpull} l=0.13u ng=2
xpu1 d1 S1 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

* bit 2, 4 units
xu2_1 TANK d2 cap_cmim w={side} l={side}
xu2_2 TANK d2 cap_cmim w={side} l={side}
xu2_3 TANK d2 cap_cmim w={side} l={side}
xu2_4 TANK d2 cap_cmim w={side} l={side}
xsw2 d2 S2 VSS VSS sg13_lv_nmos w={4*wunit-wpull} l=0.13u ng=2
xpu2 d2 S2 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

* bit 3, 8 units
xu3_1 TANK d3 cap_cmim w={side} l={side}
xu3_2 TANK d3 cap_cmim w={side} l={side}
xu3_3 TANK d3 cap_cmim w={side} l={side}
xu3_4 TANK d3 cap_cmim w={side} l={side}
xu3_5 TANK d3 cap_cmim w={side} l={side}
xu3_6 TANK d3 cap_cmim w={side} l={side}
xu3_7 TANK d3 cap_cmim w={side} l={side}
xu3_8 TANK d3 cap_cmim w={side} l={side}
xsw3 d3 S3 VSS VSS sg13_lv_nmos w={8*wunit-wpull} l=0.13u ng=2
xpu3 d3 S3 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

* bit 4, 16 units
xu4_1 TANK d4 cap_cmim w={side} l={side}
xu4_2 TANK d4 cap_cmim w={side} l={side}
xu4_3 TANK d4 cap_cmim w={side} l={side}
xu4_4 TANK d4 cap_cmim w={side} l={side}
xu4_5 TANK d4 cap_cmim w={side} l={side}
xu4_6 TANK d4 cap_cmim w={side} l={side}
xu4_7 TANK d4 cap_cmim w={side} l={side}
xu4_8 TANK d4 cap_cmim w={side} l={side}
xu4_9 TANK d4 cap_cmim w={side} l={side}
xu4_10 TANK d4 cap_cmim w={side} l={side}
xu4_11 TANK d4 cap_cmim w={side} l={side}
xu4_12 TANK d4 cap_cmim w={side} l={side}
xu4_13 TANK d4 cap_cmim w={side} l={side}
xu4_14 TANK d4 cap_cmim w={side} l={side}
xu4_15 TANK d4 cap_cmim w={side} l={side}
xu4_16 TANK d4 cap_cmim w={side} l={side}
xsw4 d4 S4 VSS VSS sg13_lv_nmos w={16*wunit-wpull} l=0.13u ng=4
xpu4 d4 S4 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

* bit 5, 32 units
xu5_1 TANK d5 cap_cmim w={side} l={side}
xu5_2 TANK d5 cap_cmim w={side} l={side}
xu5_3 TANK d5 cap_cmim w={side} l={side}
xu5_4 TANK d5 cap_cmim w={side} l={side}
xu5_5 TANK d5 cap_cmim w={side} l={side}
xu5_6 TANK d5 cap_cmim w={side} l={side}
xu5_7 TANK d5 cap_cmim w={side} l={side}
xu5_8 TANK d5 cap_cmim w={side} l={side}
xu5_9 TANK d5 cap_cmim w={side} l={side}
xu5_10 TANK d5 cap_cmim w={side} l={side}
xu5_11 TANK d5 cap_cmim w={side} l={side}
xu5_12 TANK d5 cap_cmim w={side} l={side}
xu5_13 TANK d5 cap_cmim w={side} l={side}
xu5_14 TANK d5 cap_cmim w={side} l={side}
xu5_15 TANK d5 cap_cmim w={side} l={side}
xu5_16 TANK d5 cap_cmim w={side} l={side}
xu5_17 TANK d5 cap_cmim w={side} l={side}
xu5_18 TANK d5 cap_cmim w={side} l={side}
xu5_19 TANK d5 cap_cmim w={side} l={side}
xu5_20 TANK d5 cap_cmim w={side} l={side}
xu5_21 TANK d5 cap_cmim w={side} l={side}
xu5_22 TANK d5 cap_cmim w={side} l={side}
xu5_23 TANK d5 cap_cmim w={side} l={side}
xu5_24 TANK d5 cap_cmim w={side} l={side}
xu5_25 TANK d5 cap_cmim w={side} l={side}
xu5_26 TANK d5 cap_cmim w={side} l={side}
xu5_27 TANK d5 cap_cmim w={side} l={side}
xu5_28 TANK d5 cap_cmim w={side} l={side}
xu5_29 TANK d5 cap_cmim w={side} l={side}
xu5_30 TANK d5 cap_cmim w={side} l={side}
xu5_31 TANK d5 cap_cmim w={side} l={side}
xu5_32 TANK d5 cap_cmim w={side} l={side}
xsw5 d5 S5 VSS VSS sg13_lv_nmos w={32*wunit-wpull} l=0.13u ng=8
xpu5 d5 S5 PDB PDB sg13_lv_pmos w=0.15u l={lpull}

.ends trim_bank
