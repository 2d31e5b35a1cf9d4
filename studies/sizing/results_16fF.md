Written by studies/sizing/run.py with `python3 studies/sizing/run.py --node-cap 16 --sets signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot`.

| Size set | Corner | fmin (GHz) | fmax (GHz) | vctrl at 1 GHz (V) | Ring current at 1 GHz without blends (mA) | Blend current (mA) | Total (mA) | b0 high time - T/2 (T/8) | ck0 high time - T/2 (T/8) |
|---|---|---|---|---|---|---|---|---|---|
| signed_off | tt | 0.658 | 1.646 | 0.759 | 0.711 | 0.232 | 0.942 | -0.088 | -0.099 |
| signed_off | ss_hot | 0.532 | 1.420 | 0.788 | 0.710 | 0.221 | 0.931 | 0.100 | 0.080 |
| signed_off | ff_cold | 0.774 | 1.857 | 0.704 | 0.720 | 0.249 | 0.970 | -0.209 | -0.203 |
| signed_off | ff_hot | 0.685 | 1.844 | 0.664 | 0.746 | 0.275 | 1.022 | -0.126 | -0.137 |
| signed_off | sf_cold | 0.683 | 1.581 | 0.724 | 0.695 | 0.224 | 0.920 | -0.256 | -0.219 |
| signed_off | fs_hot | 0.587 | 1.616 | 0.780 | 0.735 | 0.240 | 0.975 | 0.146 | 0.104 |
