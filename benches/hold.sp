* ring_vco held by en low at vctrl_lo

* supply ramp with en low until 20 ns, then en high
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 20n 0 20.05n {vdd})
Vctrl vctrl 0 {vctrl_lo}

* two AO22 inputs, 8.0 fF by hand from oxide and overlap and 6.4 fF simulated at tt (studies/load)
.param cload=6.4f

* load every output with two AO22 inputs
Xdut vdd 0 vctrl en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 b0 b1 b2 b3 b4 b5 b6 b7 ring_vco
Cck0 ck0 0 {cload}
Cck1 ck1 0 {cload}
Cck2 ck2 0 {cload}
Cck3 ck3 0 {cload}
Cck4 ck4 0 {cload}
Cck5 ck5 0 {cload}
Cck6 ck6 0 {cload}
Cck7 ck7 0 {cload}
Cb0 b0 0 {cload}
Cb1 b1 0 {cload}
Cb2 b2 0 {cload}
Cb3 b3 0 {cload}
Cb4 b4 0 {cload}
Cb5 b5 0 {cload}
Cb6 b6 0 {cload}
Cb7 b7 0 {cload}

.options klu

.control
set num_threads=1
save v(xdut.p0) v(xdut.p4) v(ck0) v(ck4)
tran 10p 28n 0 10p

* the swing once en rises, so that a dead ring prints no figure
meas tran toprun max v(ck0) from=21n to=28n
meas tran bottomrun min v(ck0) from=21n to=28n

* swing of the outputs from 10 ns to 20 ns, and where the held nodes sit
meas tran top0 max v(ck0) from=10n to=20n
meas tran bottom0 min v(ck0) from=10n to=20n
meas tran top4 max v(ck4) from=10n to=20n
meas tran bottom4 min v(ck4) from=10n to=20n
let swing = max(top0 - bottom0, top4 - bottom4)
meas tran held_high find v(xdut.p0) at=19.9n
meas tran held_low find v(xdut.p4) at=19.9n
if toprun - bottomrun gt 0.9
  echo "hold_swing_v = $&swing"
end
echo "held_p0_v = $&held_high"
echo "held_p4_v = $&held_low"
.endc
.end
