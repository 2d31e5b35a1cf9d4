Written by studies/sizing/run.py with `python3 studies/sizing/run.py --sets first_guess,compact,signed_off tt ss_hot ff_cold ff_hot`.

| Size set | Corner | fmin (GHz) | fmax (GHz) | vctrl at 1 GHz (V) | Ring current at 1 GHz without blends (mA) | Blend current (mA) | Total (mA) | b0 high time - T/2 (T/8) | ck0 high time - T/2 (T/8) |
|---|---|---|---|---|---|---|---|---|---|
| first_guess | tt | 0.417 | 1.647 | 0.809 | 0.667 | 0.520 | 1.188 | -0.081 | -0.101 |
| first_guess | ss_hot | 0.306 | 1.391 | 0.842 | 0.675 | 0.493 | 1.168 | 0.051 | 0.014 |
| first_guess | ff_cold | 0.523 | 1.903 | 0.759 | 0.675 | 0.562 | 1.237 | -0.171 | -0.160 |
| first_guess | ff_hot | 0.443 | 1.850 | 0.723 | 0.712 | 0.642 | 1.354 | -0.089 | -0.107 |
| compact | tt | 0.786 | 1.589 | 0.764 | 0.504 | 0.479 | 0.984 | -0.149 | -0.154 |
| compact | ss_hot | 0.622 | 1.344 | 0.825 | 0.507 | 0.456 | 0.963 | 0.009 | -0.011 |
| compact | ff_cold | 0.939 | 1.848 | 0.659 | 0.507 | 0.519 | 1.026 | -0.244 | -0.225 |
| compact | ff_hot | 0.822 | 1.825 | 0.661 | 0.529 | 0.584 | 1.113 | -0.176 | -0.181 |
| signed_off | tt | 0.674 | 2.123 | 0.738 | 0.808 | 0.488 | 1.296 | -0.116 | -0.134 |
| signed_off | ss_hot | 0.534 | 1.841 | 0.767 | 0.826 | 0.465 | 1.291 | 0.077 | 0.042 |
| signed_off | ff_cold | 0.801 | 2.377 | 0.680 | 0.800 | 0.530 | 1.329 | -0.226 | -0.210 |
| signed_off | ff_hot | 0.688 | 2.318 | 0.648 | 0.832 | 0.605 | 1.437 | -0.173 | -0.177 |
