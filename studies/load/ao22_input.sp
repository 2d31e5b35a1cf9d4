* AO22 input capacitance, on the extracted cell
* Run it from the project root with PDK_ROOT set, after
*   signoff extract signoff/pd.toml ao22
*   ngspice -b studies/load/ao22_input.sp
* It prints the charge that each input of the drawn ao22 draws over a rising and a
* falling edge, as cin_a1_ff to cin_b2_ff, and cload_ff, the capacitance of two inputs.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/ao22.spice"

* Each input switches the output, with the other input of its pair high and one input of
* the other pair low and one high, as A is wired. The output carries two and2 inputs, as A does
* in the macro, about 14 fF.
Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0)
* one source a cell, so that each input's charge is read alone
Va1 in a1 0
Va2 in a2 0
Vb1 in b1 0
Vb2 in b2 0
X1 vdd 0 a1 vdd 0 vdd y1 ao22
X2 vdd 0 vdd a2 0 vdd y2 ao22
X3 vdd 0 0 vdd b1 vdd y3 ao22
X4 vdd 0 0 vdd vdd b2 y4 ao22
Cy1 y1 0 14f
Cy2 y2 0 14f
Cy3 y3 0 14f
Cy4 y4 0 14f

* hand figure for a1 from the bins nshort_model.40 and pshort_model.32 of
* libs.tech/combined/continuous/models_fet.spice, at tt, per um of width at L = 0.15 um,
* for the drawn nfet 1.26 um and pfet 2.0 um
*   n: toxe 4.148 nm, dlc 9.88 nm, cgso = cgdo 0.245 fF/um, cf 1.4 aF/um
*      1.085 fF/um over W x (L - 2 dlc), 0.246 fF/um a side
*   p: toxe 4.23 nm, dlc -3 nm, cgso = cgdo 0.052 fF/um, cf 12 aF/um
*      1.273 fF/um over W x (L - 2 dlc), 0.064 fF/um a side
*   one input: 1.26 x (1.085 + 3 x 0.246) + 2.0 x (1.273 + 3 x 0.064) = 5.2 fF, before
*   the wiring
* The simulation of the schematic read 20% less than such figures, because the channel
* holds little charge below threshold and the charge-thickness model of BSIM4 lowers Cox
* in inversion.

.control
set num_threads=1
tran 1p 5n

* integrate the current of each input's source over each edge
meas tran qr1 integ i(va1) from=0.9n to=2.9n
meas tran qf1 integ i(va1) from=2.9n to=4.9n
meas tran qr2 integ i(va2) from=0.9n to=2.9n
meas tran qf2 integ i(va2) from=2.9n to=4.9n
meas tran qr3 integ i(vb1) from=0.9n to=2.9n
meas tran qf3 integ i(vb1) from=2.9n to=4.9n
meas tran qr4 integ i(vb2) from=0.9n to=2.9n
meas tran qf4 integ i(vb2) from=2.9n to=4.9n
let cin_a1 = (qr1 - qf1) / 2 / 1.8 * 1e15
let cin_a2 = (qr2 - qf2) / 2 / 1.8 * 1e15
let cin_b1 = (qr3 - qf3) / 2 / 1.8 * 1e15
let cin_b2 = (qr4 - qf4) / 2 / 1.8 * 1e15
echo "cin_a1_ff = $&cin_a1"
echo "cin_a2_ff = $&cin_a2"
echo "cin_b1_ff = $&cin_b1"
echo "cin_b2_ff = $&cin_b2"
let cload = (cin_a1 + cin_a2 + cin_b1 + cin_b2) / 2
echo "cload_ff = $&cload"
.endc
.end
