# The ring at the crossings

Written by `python3 studies/crossings/run.py tt ss_cold_1v62 ff_100c_1v62 ss_hot_rc_high ff_cold_rc_low ss_hot_wiring_high ff_cold_wiring_low`, which runs
`signoff sim studies/crossings/pd_crossings.toml vco --corner C` on the extracted ring
for each corner C of that file, one ngspice thread a corner. The wiring corners run
`benches/vco.sp` on a copy of the ring from `signoff extract` with every resistor and
capacitor scaled (ss_hot_wiring_high: ss_hot, R x 1.63, C x 1.19; ff_cold_wiring_low: ff_cold, R x 0.38, C x 0.81).
A missed row is marked; no value means that the deck printed none.

| Corner | fmin (GHz) | fmax (GHz) | restart (GHz) | hold (V) | ring current at 1 GHz (mA) | Kvco spread |
|---|---|---|---|---|---|---|
| tt | 0.4343 | 1.346 | 1.225 | 7e-06 | 1.882 (missed) | 1.433 |
| ss_cold_1v62 | 0.3084 | 0.9621 (missed) | no value (none) | 0.0002348 | no value (none) | no value (none) |
| ff_100c_1v62 | 0.3703 | 1.306 | 1.217 | 0.001178 | 1.757 (missed) | 1.986 (missed) |
| ss_hot_rc_high | 0.3492 | 1.179 | 1.05 | 0.002277 | 1.889 (missed) | 4.033 (missed) |
| ff_cold_rc_low | 0.5171 | 1.508 | 1.402 | 0.002178 | 1.92 (missed) | 1.029 |
| ss_hot_wiring_high | 0.3138 | 1.011 (missed) | 0.9 | 0.001429 | 2.123 (missed) | 4.626 (missed) |
| ff_cold_wiring_low | 0.5862 | 1.809 | 1.661 | 2e-06 | 1.81 (missed) | 1.08 |
