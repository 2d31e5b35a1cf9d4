* ring_vco held by en low at vctrl_lo

* supply ramp with en low throughout
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 0
Vctrl vctrl 0 {vctrl_lo}

* load every phase output with 10 fF
Xdut vdd 0 vctrl en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ring_vco
Cck0 ck0 0 10f
Cck1 ck1 0 10f
Cck2 ck2 0 10f
Cck3 ck3 0 10f
Cck4 ck4 0 10f
Cck5 ck5 0 10f
Cck6 ck6 0 10f
Cck7 ck7 0 10f

.options klu

.control
set num_threads=1
save v(xdut.p0) v(xdut.p4) v(ck0) v(ck4)
tran 10p 20n 0 10p

* swing of the outputs over the last 10 ns, and where the held nodes sit
meas tran top0 max v(ck0) from=10n to=20n
meas tran bottom0 min v(ck0) from=10n to=20n
meas tran top4 max v(ck4) from=10n to=20n
meas tran bottom4 min v(ck4) from=10n to=20n
let swing = max(top0 - bottom0, top4 - bottom4)
let samples = length(time)
let held_high = v(xdut.p0)[samples - 1]
let held_low = v(xdut.p4)[samples - 1]
echo "hold_swing_v = $&swing"
echo "held_p0_v = $&held_high"
echo "held_p4_v = $&held_low"
.endc
.end
