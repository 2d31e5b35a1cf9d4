* ideal ring_vco for the phases deck
* The phase integrates f = f0 + kv * (vctrl - 0.3) + kq * (vctrl - 0.3)^2 cycles a second
* while en is high, and starts at zero, because the integrator's operating point would
* otherwise be the current times the leak resistor. Node p(j) rises at phase j/8, and p3
* a further skew3 seconds late. ck(j) rises as p(j) falls, and b(j) midway between the
* falls of p(j) and p(j+1), each late by its own lag_* seconds. A lag is taken as a phase
* of lag * f, which is an exact delay once vctrl stands still.
.subckt ring_vco vdd vss vctrl en vn vbp ck0 ck4 b0 b3 b4 b7
.func wave(x) 0.5 * v(vdd, vss) * (1 + tanh(4 * sin(2 * pi * x)))
.func rate() max({f0} + {kv} * (v(vctrl) - 0.3) + {kq} * (v(vctrl) - 0.3) ^ 2, 0)

* phase, in cycles
Bphase 0 phase I = (time > 0) * (v(en) > 0.9) * rate()
Cphase phase 0 1
Rphase phase 0 1e15

* ring nodes
Bp0 p0 vss V = wave(v(phase))
Bp1 p1 vss V = wave(v(phase) - 1 / 8)
Bp2 p2 vss V = wave(v(phase) - 2 / 8)
Bp3 p3 vss V = wave(v(phase) - 3 / 8 - {skew3} * rate())
Bp4 p4 vss V = wave(v(phase) - 4 / 8)
Bp5 p5 vss V = wave(v(phase) - 5 / 8)
Bp6 p6 vss V = wave(v(phase) - 6 / 8)
Bp7 p7 vss V = wave(v(phase) - 7 / 8)

* outputs
Bck0 ck0 vss V = wave(v(phase) - 4 / 8 - {lag_ck0} * rate())
Bck4 ck4 vss V = wave(v(phase) - {lag_ck4} * rate())
Bb0 b0 vss V = wave(v(phase) - 9 / 16 - {lag_b0} * rate())
Bb3 b3 vss V = wave(v(phase) - 15 / 16 - {lag_b3} * rate())
Bb4 b4 vss V = wave(v(phase) - 1 / 16 - {lag_b4} * rate())
Bb7 b7 vss V = wave(v(phase) - 7 / 16 - {lag_b7} * rate())

* the starving bias stands still
Rvn vn vss 1k
Rvbp vbp vss 1k
.ends ring_vco
