Written by studies/scale/run.py with `python3 studies/scale/run.py 0.6 0.65 0.7 0.75 --workers 4 --roles stage_n stage_p latch_n latch_p --out results_core.md`. Scaled: stage_n, stage_p, latch_n, latch_p.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.6 | 6.3, 6.1 | 15.5 to 16.5 | 1.107 | 1.105 | 1.207 |
| 0.65 | 6.7, 6.6 | 15.9 to 17.0 | 1.145 | 1.141 | 1.241 |
| 0.7 | 6.9, 6.8 | 16.1 to 17.2 | 1.171 | 1.169 | 1.278 |
| 0.75 | 6.9, 6.8 | 16.1 to 17.2 | 1.201 | 1.197 | 1.306 |
