* Trim bank's LSB step at the centre code, 2.5 GHz

* TANK at VDD, driven through 50 ohm; the bank's admittance is the current in rt over v(TANK)
vt src 0 dc {vdd} ac 1
rt src TANK 50

* gates and PDB from kit inverters on their own supply: centre code 100000 (S5 high), then
* 100001 (S0 high too); PDB high
.param lsb=0
vaux AUX 0 {vdd}
vlsb in0 0 dc {vdd * (1 - lsb)}
voff inoff 0 dc {vdd}
von inon 0 dc 0
xinv0 S0 in0 AUX 0 sg13g2_inv_1
xinv1 S1 inoff AUX 0 sg13g2_inv_1
xinv2 S2 inoff AUX 0 sg13g2_inv_1
xinv3 S3 inoff AUX 0 sg13g2_inv_1
xinv4 S4 inoff AUX 0 sg13g2_inv_1
xinv5 S5 inon AUX 0 sg13g2_inv_1
xinvp PDB inon AUX 0 sg13g2_inv_1

xbank TANK 0 PDB S0 S1 S2 S3 S4 S5 trim_bank

.save v(src) v(TANK)

.control
* capacitance from Im(Y) at 2.5 GHz, at each of the two codes
ac lin 1 2.5e9 2.5e9
let cbank = imag((v(src) - v(TANK)) / 50 / v(TANK)) / (2 * pi * 2.5e9)
alterparam lsb=1
reset
ac lin 1 2.5e9 2.5e9
let cbank = imag((v(src) - v(TANK)) / 50 / v(TANK)) / (2 * pi * 2.5e9)
let lsb_ff = (ac2.cbank - ac1.cbank) * 1e15
print lsb_ff
.endc
.end
