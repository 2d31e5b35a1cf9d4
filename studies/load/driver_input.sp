* Output driver input capacitance, on the extracted cell
* Run it from the project root with PDK_ROOT set, after
*   signoff extract signoff/pd.toml driver
*   ngspice -b studies/load/driver_input.sp
* It prints the charge that the input of the drawn driver draws over a rising and a
* falling edge, as cin_ff, with 20 fF on its output.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/driver.spice"

Vdd vdd 0 1.8
Vin in 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0)
Va in a 0
X1 vdd 0 a y driver
Cy y 0 20f

* hand figure as in studies/load/ao22_input.sp, since the input inverter has the size
* of one AO22 input: 4.0 fF before the wiring, which the simulation of the schematic read
* about 20% lower

.control
set num_threads=1
tran 1p 5n

* integrate the current of the input's source over each edge
meas tran qrise integ i(va) from=0.9n to=2.9n
meas tran qfall integ i(va) from=2.9n to=4.9n
let cin = (qrise - qfall) / 2 / 1.8 * 1e15
echo "cin_ff = $&cin"
.endc
.end
