* Trim code pins

* TRIM0 to TRIM5 from kit inverters: the two's complement of the deck's trim, -32 to 31
* (internal code u = trim + 32; pins 0 to 4 are its bits, pin 5 is high below 0)
.param trim_u={trim+32}
.param trim_b0={trim_u-2*floor(trim_u/2)}
.param trim_b1={floor(trim_u/2)-2*floor(trim_u/4)}
.param trim_b2={floor(trim_u/4)-2*floor(trim_u/8)}
.param trim_b3={floor(trim_u/8)-2*floor(trim_u/16)}
.param trim_b4={floor(trim_u/16)-2*floor(trim_u/32)}
.param trim_b5={1-floor(trim_u/32)}

.subckt trim_pins TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
vn0 n0 VSS {vdd*(1-trim_b0)}
vn1 n1 VSS {vdd*(1-trim_b1)}
vn2 n2 VSS {vdd*(1-trim_b2)}
vn3 n3 VSS {vdd*(1-trim_b3)}
vn4 n4 VSS {vdd*(1-trim_b4)}
vn5 n5 VSS {vdd*(1-trim_b5)}
xinv0 TRIM0 n0 VDD VSS sg13g2_inv_1
xinv1 TRIM1 n1 VDD VSS sg13g2_inv_1
xinv2 TRIM2 n2 VDD VSS sg13g2_inv_1
xinv3 TRIM3 n3 VDD VSS sg13g2_inv_1
xinv4 TRIM4 n4 VDD VSS sg13g2_inv_1
xinv5 TRIM5 n5 VDD VSS sg13g2_inv_1
.ends trim_pins

