* ideal ring_vco with a saturating tuning curve, for the vco bench's Kvco reading
* While en is high the phase integrates fsat * tanh(max(f0 + kv * (vlag - 0.3), 0) / fsat)
* cycles a second, where vlag follows vctrl through a first-order lag of tau. At frequency f
* the gain is then kv * (1 - (f / fsat)^2), whatever the lag, once vctrl has ramped for a few
* tau. The ring starts at once and draws no current.
.subckt ring_vco vdd vss vctrl en vn vbp ck0 ck4 b0 b3 b4 b7

* vctrl through the lag
Rlag vctrl vlag {max(tau, 1e-15) * 1e12}
Clag vlag vss 1p

* phase in cycles
Bphase 0 phase I = (time > 0) * (v(en) > 0.9)
+ * {fsat} * tanh(max({f0} + {kv} * (v(vlag) - 0.3), 0) / {fsat})
Cphase phase 0 1
Rphase phase 0 1e15

* outputs
Bck0 ck0 vss V = 0.9 + 0.9 * sin(2 * pi * v(phase))
Bck4 ck4 vss V = 0.9 - 0.9 * sin(2 * pi * v(phase))
Rb0 b0 vss 1k
Rb3 b3 vss 1k
Rb4 b4 vss 1k
Rb7 b7 vss 1k
Rvn vn vss 1k
Rvbp vbp vss 1k

* ring nodes that the bench steers
Rp0 p0 ck0 1
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Rp4 p4 ck4 1
Rp5 p5 vss 1k
Rp6 p6 vss 1k
Rp7 p7 vss 1k
.ends ring_vco
