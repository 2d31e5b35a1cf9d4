* ideal ring_vco for bench tests
* The phase integrates f0 + kv * (vctrl - 0.3) + kq * (vctrl - 0.3)^2 cycles a second
* while en is high, and also while en is low where vctrl lies between leak_lo and leak_hi. It starts at zero, because the
* integrator's operating point would otherwise be the current times the leak resistor.
* Where stuck is 1, the ring stays still until en has been low once with vdd up.
* While en is high the ring draws i0 + ci * f from vdd, with f in Hz from the same
* expression, whether or not it runs.
.subckt ring_vco vdd vss vctrl en vn vbp ck0 ck4 b0 b3 b4 b7
Barm 0 arm I = (v(en) < 0.9) * (v(vdd, vss) > 1.5) * 1e10
Carm arm 0 1
Rarm arm 0 1e15
Bphase 0 phase I = (time > 0) * max(v(arm) > 0.5, 1 - {stuck}) * ((v(en) > 0.9) + (v(vctrl) > {leak_lo}) * (v(vctrl) < {leak_hi}) * (v(en) <= 0.9))
+ * max({f0} + {kv} * (v(vctrl) - 0.3) + {kq} * (v(vctrl) - 0.3) ^ 2, 0)
Cphase phase 0 1
Rphase phase 0 1e15
Bck0 ck0 vss V = 0.9 + 0.9 * tanh(4 * sin(2 * pi * v(phase)))
Bck4 ck4 vss V = 0.9 - 0.9 * tanh(4 * sin(2 * pi * v(phase)))
* the other outputs and the starving bias stand still
Rb0 b0 vss 1k
Rb3 b3 vss 1k
Rb4 b4 vss 1k
Rb7 b7 vss 1k
Rvn vn vss 1k
Rvbp vbp vss 1k

* supply current
Bidd vdd vss I = (v(en) > 0.9) * ({i0} + {ci} * max({f0} + {kv} * (v(vctrl) - 0.3) + {kq} * (v(vctrl) - 0.3) ^ 2, 0))

* ring nodes that the benches steer or probe
Rp0 p0 vss 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Rp4 p4 ck4 1
Rp5 p5 vss 1k
Rp6 p6 vss 1k
Rp7 p7 vss 1k
Rp0b p0 ck0 1
.ends ring_vco
