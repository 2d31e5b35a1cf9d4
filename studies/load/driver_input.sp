* Output driver input capacitance
* Run it from the project root with PDK_ROOT set:
*   ngspice -b studies/load/driver_input.sp
* It prints the charge of the driver's input over a rising and a falling edge and
* cin_ff, its capacitance (3.19 fF at tt).

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* The driver is not drawn yet. It is estimated as two inverters that keep polarity, the
* first as large as one AO22 input (0.84/1.68 um), so that it drives the second, about
* four times larger, which drives 20 fF. Its input is then one AO22 input, half of the
* 6.38 fF of studies/load/ao22_input.sp. Its output swings the other way, so the drain
* overlap counts twice.
Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0)
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
* the second inverter loads the first as it will in the driver
Xn2 y out 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15
Xp2 y out vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15

* hand figure as in studies/load/ao22_input.sp: 4.0 fF, which the simulation reads
* about 20% lower

.control
tran 1p 5n

* integrate the current of the input source over each edge
* ngspice counts the current into the source's plus node, so charging reads negative.
meas tran qrise integ i(vin) from=0.9n to=2.9n
meas tran qfall integ i(vin) from=2.9n to=4.9n
let cin = (qfall - qrise) / 2 / 1.8 * 1e15
echo "cin_ff = $&cin"
.endc
.end
