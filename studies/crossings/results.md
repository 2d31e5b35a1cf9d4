# The ring at the crossings

Written by `python3 studies/crossings/run.py tt ss_cold_1v62 ff_100c_1v62 ss_hot_rc_high ff_cold_rc_low ss_hot_wiring_high ff_cold_wiring_low`, which runs
`signoff sim studies/crossings/pd_crossings.toml vco --corner C` on the extracted ring
for each corner C of that file, one ngspice thread a corner. The wiring corners run
`benches/vco.sp` on a copy of the ring from `signoff extract` with every resistor and
capacitor scaled (ss_hot_wiring_high: ss_hot, R x 1.63, C x 1.19; ff_cold_wiring_low: ff_cold, R x 0.38, C x 0.81).
A missed row is marked; no value means that the deck printed none.

| Corner | fmin (GHz) | fmax (GHz) | restart (GHz) | hold (V) | ring current at 1 GHz (mA) | Kvco spread |
|---|---|---|---|---|---|---|
| tt | 0.4618 | 1.415 | 1.286 | 0.0001815 | 1.824 (missed) | 1.153 |
| ss_cold_1v62 | 0.3286 | 1.013 (missed) | no value (none) | 0.0001003 | 1.65 (missed) | no value (none) |
| ff_100c_1v62 | 0.3913 | 1.367 | 1.275 | 0.0004307 | 1.705 (missed) | 1.593 (missed) |
| ss_hot_rc_high | 0.3709 | 1.237 | 1.102 | 0.0001032 | 1.822 (missed) | 2.951 (missed) |
| ff_cold_rc_low | 0.5447 | 1.58 | 1.469 | 0.001766 | 1.861 (missed) | 1.02 |
| ss_hot_wiring_high | 0.3353 | 1.068 (missed) | 0.9454 | 0.0006016 | 1.96 (missed) | 7.592 (missed) |
| ff_cold_wiring_low | 0.6188 | 1.895 | 1.742 | 0.0002054 | 1.756 (missed) | 1.103 |
