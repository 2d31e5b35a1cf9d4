The stage tile with its starving devices over and under the core, and eight whole blends
(the tile before the one with its starving devices beside the core). Written by studies/scale/run.py, as it then stood, with `python3 studies/scale/run.py 0.65 0.8 1.0 --workers 5`.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.65 | 7.6, 7.2 | 20.2 to 22.1 | 0.985 | 0.989 | 1.769 |
| 0.8 | 7.8, 7.9 | 21.1 to 22.8 | 1.091 | 1.092 | 1.869 |
| 1 | 8.8, 9.3 | 22.7 to 24.4 | 1.193 | 1.193 | 2.013 |
