* ring_vco restart from the stuck state by a low pulse on en

* supply up and en high from the start, as with en tied to vdd, then en low for 3 ns
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 13n 0 13.05n {vdd})
Vctrl vctrl 0 {vctrl_stuck}
.param vctrl_stuck=1.0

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

* steer the operating point to the stuck state: stages 1 and 3 low, 2 and 4 high
* A .nodeset only guides the solver, so the run starts stuck only where that state is
* a true equilibrium of the ring.
.nodeset v(xdut.p0)=0 v(xdut.p4)=0 v(xdut.p2)=0 v(xdut.p6)=0
+ v(xdut.p5)=1.8 v(xdut.p1)=1.8 v(xdut.p7)=1.8 v(xdut.p3)=1.8

.options klu

.control
set num_threads=1
save v(ck0) v(ck4)
tran 10p 25n 0 10p

* swing before the pulse shows whether the ring was stuck
meas tran top0 max v(ck0) from=5n to=10n
meas tran bottom0 min v(ck0) from=5n to=10n
meas tran top4 max v(ck4) from=5n to=10n
meas tran bottom4 min v(ck4) from=5n to=10n
let swing = max(top0 - bottom0, top4 - bottom4)
echo "stuck_swing_v = $&swing"

* frequency over whole periods after the pulse, only for a run that started stuck
meas tran tfirst when v(ck0)=0.9 rise=1 from=17n
meas tran tlast when v(ck0)=0.9 rise=6 from=17n
if swing lt 0.1
  let restart = 1e-9 * 5 / (tlast - tfirst)
  echo "restart_ghz = $&restart"
end
.endc
.end
