# The ring at the crossings

Written by `python3 studies/crossings/run.py tt ss_cold_1v62 ff_100c_1v62 ss_hot_rc_high ff_cold_rc_low ss_hot_wiring_high ff_cold_wiring_low`, which runs
`signoff sim studies/crossings/pd_crossings.toml vco --corner C` on the extracted ring
for each corner C of that file, one ngspice thread a corner. The wiring corners run
`benches/vco.sp` on a copy of the ring from `signoff extract` with every resistor and
capacitor scaled (ss_hot_wiring_high: ss_hot, R x 1.63, C x 1.19; ff_cold_wiring_low: ff_cold, R x 0.38, C x 0.81).
A missed row is marked; no value means that the deck printed none.

| Corner | fmin (GHz) | fmax (GHz) | restart (GHz) | hold (V) | ring current at 1 GHz (mA) | Kvco spread |
|---|---|---|---|---|---|---|
| tt | 0.4668 | 1.426 | 1.298 | 4.881e-05 | 1.429 (missed) | 1.117 |
| ss_cold_1v62 | 0.3327 | 1.023 (missed) | no value (none) | 9.7e-05 | 1.325 (missed) | no value (none) |
| ff_100c_1v62 | 0.3981 | 1.378 | 1.286 | 0.0002394 | 1.335 (missed) | 1.468 |
| ss_hot_rc_high | 0.3751 | 1.245 | 1.119 | 5.123e-05 | 1.436 (missed) | 2.486 (missed) |
| ff_cold_rc_low | 0.554 | 1.594 | 1.484 | 6.165e-05 | 1.456 (missed) | 1.054 |
| ss_hot_wiring_high | 0.3383 | 1.076 (missed) | 0.9537 | 0.0001559 | 1.558 (missed) | 7.904 (missed) |
| ff_cold_wiring_low | 0.6278 | 1.907 | 1.754 | 3.7e-05 | 1.36 (missed) | 1.139 |
