* AO22 input capacitance
* Run it from the project root with PDK_ROOT set:
*   ngspice -b studies/load/ao22_input.sp
* It prints the charge of one input over a rising and a falling edge and cload_ff,
* the capacitance of two inputs (6.38 fF at tt).

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* One input is an inverter of the AOI22's doubled series devices. Its output swings
* the other way, so the drain overlap counts twice.
Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0)
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* hand figure from the bins nshort_model.40 and pshort_model.32 of
* libs.tech/combined/continuous/models_fet.spice, at tt
*   n: toxe 4.148 nm, dlc 9.88 nm, cgso = cgdo 0.245 fF/um, cf 1.4 aF/um
*      0.911 fF over W x (L - 2 dlc), 0.207 fF a side
*   p: toxe 4.23 nm, dlc -3 nm, cgso = cgdo 0.052 fF/um, cf 12 aF/um
*      2.139 fF over W x (L - 2 dlc), 0.108 fF a side
*   one input: 0.911 + 3 x 0.207 + 2.139 + 3 x 0.108 = 4.0 fF
* The simulation reads 20% less, because the channel holds little charge below
* threshold and the charge-thickness model of BSIM4 lowers Cox in inversion.

.control
tran 1p 5n

* integrate the current of the input source over each edge
* ngspice counts the current into the source's plus node, so charging reads negative.
meas tran qrise integ i(vin) from=0.9n to=2.9n
meas tran qfall integ i(vin) from=2.9n to=4.9n
let cin = (qfall - qrise) / 2 / 1.8
let cload = 2 * cin * 1e15
echo "cload_ff = $&cload"
.endc
.end
