* Modified Colpitts core

.subckt osc_core VDD VSS TANK VBG VTG PD FS
* loop closed: M1's gate on the divider node
xloop VDD VSS TANK g1 g1 VBG VTG PD FS osc_loop
.ends osc_core
