* Latch-based clock gate

.subckt clk_gate VDD VSS CK4 EN CLK_OUT

* gate
* kit clock gate: EN is latched while CK4 is low, gclk = CK4 and latched EN
xicg gclk CK4 EN VDD VSS sg13g2_lgcp_1

* output buffer
* drives the macro's output pin
xbuf CLK_OUT gclk VDD VSS sg13g2_buf_4

* wire loads
xcw1 gclk VSS cparasitic c=2f
.ends
