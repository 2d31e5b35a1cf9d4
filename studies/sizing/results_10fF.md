Written by studies/sizing/run.py with `python3 studies/sizing/run.py --node-cap 10 --sets half,weak_blend,signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot`.

| Size set | Corner | fmin (GHz) | fmax (GHz) | vctrl at 1 GHz (V) | Ring current at 1 GHz without blends (mA) | Blend current (mA) | Total (mA) | b0 high time - T/2 (T/8) | ck0 high time - T/2 (T/8) |
|---|---|---|---|---|---|---|---|---|---|
| half | tt | 0.680 | 1.613 | 0.801 | 0.592 | 0.492 | 1.084 | -0.033 | -0.029 |
| half | ss_hot | 0.551 | 1.401 | 0.841 | 0.592 | 0.468 | 1.060 | 0.132 | 0.126 |
| half | ff_cold | 0.790 | 1.804 | 0.740 | 0.602 | 0.530 | 1.131 | -0.129 | -0.112 |
| half | ff_hot | 0.695 | 1.758 | 0.714 | 0.629 | 0.593 | 1.221 | -0.051 | -0.057 |
| half | sf_cold | 0.707 | 1.536 | 0.762 | 0.583 | 0.474 | 1.057 | -0.194 | -0.140 |
| half | fs_hot | 0.605 | 1.591 | 0.831 | 0.609 | 0.514 | 1.123 | 0.192 | 0.159 |
| weak_blend | tt | 0.890 | 1.857 | 0.689 | 0.482 | 0.375 | 0.857 | -0.572 | -0.499 |
| weak_blend | ss_hot | 0.729 | 1.623 | 0.746 | 0.486 | 0.363 | 0.849 | -0.477 | -0.453 |
| weak_blend | ff_cold | 1.039 | 2.068 | above 1 GHz at every point | above 1 GHz at every point | above 1 GHz at every point | above 1 GHz at every point | above 1 GHz at every point | above 1 GHz at every point |
| weak_blend | ff_hot | 0.914 | 2.031 | 0.580 | 0.493 | 0.451 | 0.944 | -0.548 | -0.461 |
| weak_blend | sf_cold | 0.904 | 1.755 | 0.651 | 0.468 | 0.347 | 0.814 | -0.851 | -0.726 |
| weak_blend | fs_hot | 0.802 | 1.847 | 0.725 | 0.501 | 0.408 | 0.909 | -0.296 | -0.304 |
| signed_off | tt | 0.643 | 2.036 | 0.752 | 0.843 | 0.488 | 1.330 | -0.117 | -0.135 |
| signed_off | ss_hot | 0.509 | 1.766 | 0.779 | 0.859 | 0.465 | 1.324 | 0.086 | 0.054 |
| signed_off | ff_cold | 0.765 | 2.279 | 0.698 | 0.838 | 0.529 | 1.367 | -0.222 | -0.209 |
| signed_off | ff_hot | 0.657 | 2.227 | 0.661 | 0.874 | 0.603 | 1.477 | -0.144 | -0.149 |
| signed_off | sf_cold | 0.678 | 1.964 | 0.713 | 0.813 | 0.466 | 1.279 | -0.277 | -0.241 |
| signed_off | fs_hot | 0.558 | 1.995 | 0.776 | 0.885 | 0.514 | 1.400 | 0.146 | 0.108 |
