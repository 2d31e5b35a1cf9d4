* ideal ring_vco for the sizing deck, with the blends' supply vddb
* While en is high the ring runs at f0 + kv * (vctrl - 0.3) Hz, divided by
* 1 + settle * exp(-(time - ton) / tau), so that it settles from below as the bias
* branch does. The ring draws i0 + ci * f from vdd and ib0 + cb * f from vddb, with f the
* running frequency. b0 stays above vdd/2 for bhigh of each period, and ck0 for half.
.subckt ring_vco vdd vddb vss vctrl en vn vbp ck0 ck4 b0 b3 b4 b7

* running frequency in GHz
Bf f vss V = (v(en) > 0.9) * max({f0} + {kv} * (v(vctrl) - 0.3), 0) * 1e-9
+ / (1 + {settle} * exp(-max(time - {ton}, 0) / {tau}))

* phase in cycles
Bphase 0 phase I = 1e9 * v(f)
Cphase phase 0 1
Rphase phase 0 1e15

* ring nodes and outputs
Bp0 p0 vss V = 0.9 + 0.9 * tanh(4 * sin(2 * pi * v(phase)))
Bp4 p4 vss V = 0.9 - 0.9 * tanh(4 * sin(2 * pi * v(phase)))
Bck0 ck0 vss V = v(p4, vss)
Bck4 ck4 vss V = v(p0, vss)
Bb0 b0 vss V = 0.9 - 0.9 * tanh(20 * (sin(2 * pi * (v(phase) - 0.0625)) + sin(pi * (0.5 - {bhigh}))))
Rb3 b3 vss 1k
Rb4 b4 vss 1k
Rb7 b7 vss 1k
Rvn vn vss 1k
Rvbp vbp vss 1k

* supply currents
Bidd vdd vss I = {i0} * (v(en) > 0.9) + {ci} * 1e9 * v(f)
Bidb vddb vss I = {ib0} * (v(en) > 0.9) + {cb} * 1e9 * v(f)
.ends ring_vco
