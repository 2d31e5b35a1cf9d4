Written by studies/scale/run.py with `python3 studies/scale/run.py 0.65 0.8 1.0 --workers 8`.

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.65 | 7.0, 6.7 | 19.5 to 21.3 | 1.015 | 1.018 | 1.741 |
| 0.8 | 7.1, 7.3 | 20.3 to 22.1 | 1.119 | 1.119 | 1.843 |
| 1 | 8.0, 8.6 | 21.9 to 23.6 | 1.224 | 1.223 | 1.982 |
