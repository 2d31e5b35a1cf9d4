Written by studies/sizing/run.py with `python3 studies/sizing/run.py --node-cap 22 --sets signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot`.

| Size set | Corner | fmin (GHz) | fmax (GHz) | vctrl at 1 GHz (V) | Ring current at 1 GHz without blends (mA) | Blend current (mA) | Total (mA) | b0 high time - T/2 (T/8) | ck0 high time - T/2 (T/8) |
|---|---|---|---|---|---|---|---|---|---|
| signed_off | tt | 0.520 | 1.673 | 0.812 | 1.014 | 0.232 | 1.245 | -0.055 | -0.064 |
| signed_off | ss_hot | 0.409 | 1.455 | 0.844 | 1.028 | 0.221 | 1.250 | 0.126 | 0.111 |
| signed_off | ff_cold | 0.620 | 1.875 | 0.760 | 1.019 | 0.249 | 1.268 | -0.178 | -0.176 |
| signed_off | ff_hot | 0.532 | 1.842 | 0.724 | 1.074 | 0.275 | 1.349 | -0.091 | -0.107 |
| signed_off | sf_cold | 0.552 | 1.608 | 0.773 | 0.985 | 0.224 | 1.209 | -0.245 | -0.208 |
| signed_off | fs_hot | 0.449 | 1.650 | 0.839 | 1.059 | 0.240 | 1.300 | 0.190 | 0.152 |
