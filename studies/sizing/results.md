Written by studies/sizing/run.py with `python3 studies/sizing/run.py`.

| Size set | Corner | fmin (GHz) | fmax (GHz) | vctrl at 1 GHz (V) | Ring current at 1 GHz without blends (mA) | Blend current (mA) | Total (mA) |
|---|---|---|---|---|---|---|---|
| first_guess | tt | 0.430 | 1.694 | 0.801 | 0.650 | 0.520 | 1.170 |
| first_guess | ss_hot | 0.316 | 1.432 | 0.833 | 0.657 | 0.494 | 1.150 |
| first_guess | ff_cold | 0.539 | 1.955 | 0.752 | 0.658 | 0.562 | 1.221 |
| first_guess | ff_hot | 0.456 | 1.898 | 0.716 | 0.694 | 0.644 | 1.337 |
| compact | tt | 0.786 | 1.589 | 0.764 | 0.504 | 0.479 | 0.984 |
| compact | ss_hot | 0.622 | 1.344 | 0.825 | 0.507 | 0.456 | 0.963 |
| compact | ff_cold | 0.939 | 1.848 | 0.659 | 0.507 | 0.519 | 1.026 |
| compact | ff_hot | 0.822 | 1.825 | 0.661 | 0.529 | 0.584 | 1.113 |
| signed_off | tt | 0.692 | 2.172 | 0.730 | 0.790 | 0.489 | 1.278 |
| signed_off | ss_hot | 0.549 | 1.884 | 0.760 | 0.808 | 0.465 | 1.274 |
| signed_off | ff_cold | 0.821 | 2.428 | 0.671 | 0.781 | 0.530 | 1.310 |
| signed_off | ff_hot | 0.705 | 2.366 | 0.640 | 0.810 | 0.607 | 1.417 |
