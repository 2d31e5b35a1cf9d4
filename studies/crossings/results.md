# The ring at the crossings

Written by `python3 studies/crossings/run.py tt ss_cold_1v62 ff_100c_1v62 ss_hot_rc_high ff_cold_rc_low ss_hot_wiring_high ff_cold_wiring_low`, which runs
`signoff sim studies/crossings/pd_crossings.toml vco --corner C` on the extracted ring
for each corner C of that file, one ngspice thread a corner. The wiring corners run
`benches/vco.sp` on a copy of the ring from `signoff extract` with every resistor and
capacitor scaled (ss_hot_wiring_high: ss_hot, R x 1.63, C x 1.19; ff_cold_wiring_low: ff_cold, R x 0.38, C x 0.81).
A missed row is marked; no value means that the deck printed none.

| Corner | fmin (GHz) | fmax (GHz) | restart (GHz) | hold (V) | ring current at 1 GHz (mA) | Kvco spread |
|---|---|---|---|---|---|---|
| tt | 0.5767 | 1.342 | 1.262 | 2.142e-05 | 1.108 (missed) | 1.328 |
| ss_cold_1v62 | 0.4044 | 0.9501 (missed) | no value (none) | 2.488e-05 | no value (none) | no value (none) |
| ff_100c_1v62 | 0.5091 | 1.319 | 1.257 | 0.001051 | 1.033 (missed) | 1.659 (missed) |
| ss_hot_rc_high | 0.4812 | 1.167 | 1.081 | 6.352e-05 | 1.097 (missed) | 6.499 (missed) |
| ff_cold_rc_low | 0.6724 | 1.513 | 1.445 | 0.0003279 | 1.129 (missed) | 1.178 |
| ss_hot_wiring_high | 0.4265 | 1.008 (missed) | 0.9295 | 0.0002449 | 1.298 (missed) | 9.228 (missed) |
| ff_cold_wiring_low | 0.7736 | 1.801 | 1.71 | 1.439e-05 | 1.057 (missed) | 1.678 (missed) |
