Written by studies/scale/run.py with `python3 studies/scale/run.py 1.0 0.9 0.8 0.75 0.7 0.6 --workers 4`. Scaled: stage_n, stage_p, latch_n, latch_p, starve_n, starve_p, switch_n, switch_p.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 1 | 7.8, 7.9 | 17.3 to 18.6 | 1.317 | 1.309 | 1.464 |
| 0.9 | 7.5, 7.5 | 16.9 to 18.1 | 1.272 | 1.264 | 1.401 |
| 0.8 | 7.1, 7.0 | 16.4 to 17.5 | 1.209 | 1.204 | 1.338 |
| 0.75 | 6.9, 6.8 | 16.1 to 17.2 | 1.167 | 1.165 | 1.306 |
| 0.7 | 6.9, 6.7 | 16.1 to 17.1 | 1.133 | 1.132 | 1.278 |
| 0.6 | 6.3, 6.0 | 15.4 to 16.4 | 1.058 | 1.060 | 1.206 |
