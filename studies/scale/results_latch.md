Written by studies/scale/run.py with `python3 studies/scale/run.py 0.7 0.85 --workers 6 --roles latch_n latch_p --out results_latch.md`. Scaled: latch_n, latch_p.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.7 | 6.6, 6.3 | 15.8 to 16.7 | 1.251 | 1.249 | 1.198 |
| 0.85 | 6.6, 6.4 | 15.8 to 16.7 | 1.217 | 1.214 | 1.230 |
