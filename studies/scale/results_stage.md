Written by studies/scale/run.py with `python3 studies/scale/run.py 0.8 0.9 --workers 8 --roles stage_n stage_p --out results_stage.md`. Scaled from designs/pd.json as it then stood: stage_n 3.36 um, stage_p 5.6 um.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.8 | 6.3, 6.1 | 15.5 to 16.4 | 1.091 | 1.091 | 1.166 |
| 0.9 | 6.3, 6.1 | 15.5 to 16.4 | 1.176 | 1.175 | 1.180 |
