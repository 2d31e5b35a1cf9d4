* ring_vco restart from the stuck state by a low pulse on en

* supply up and en high from the start, as with en tied to vdd, then en low for 3 ns
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 13n 0 13.05n {vdd})
Vctrl vctrl 0 {vctrl_stuck}
.param vctrl_stuck=1.0

* Hold the ring in the stuck state until the pulse begins, through switches on the ring
* nodes that open as en falls: stages 1 and 3 with both outputs low, stages 2 and 4 with
* both high. The state satisfies every inverter, so the switches fight only the latches, and
* the pulse starts from it at every corner, whether or not the state would last alone.
Vhold hold 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
.model hold_sw sw vt=0.9 vh=0.1 ron=100 roff=1e9
Shold0 xdut.p0 0 hold 0 hold_sw
Shold4 xdut.p4 0 hold 0 hold_sw
Shold2 xdut.p2 0 hold 0 hold_sw
Shold6 xdut.p6 0 hold 0 hold_sw
Shold5 xdut.p5 vdd hold 0 hold_sw
Shold1 xdut.p1 vdd hold 0 hold_sw
Shold7 xdut.p7 vdd hold 0 hold_sw
Shold3 xdut.p3 vdd hold 0 hold_sw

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

* swing before the pulse shows whether the ring was held still
meas tran top0 max v(ck0) from=5n to=10n
meas tran bottom0 min v(ck0) from=5n to=10n
meas tran top4 max v(ck4) from=5n to=10n
meas tran bottom4 min v(ck4) from=5n to=10n
let swing = max(top0 - bottom0, top4 - bottom4)
echo "stuck_swing_v = $&swing"

* frequency over whole periods after the pulse, only for a run held still before it
meas tran tfirst when v(ck0)=0.9 rise=1 from=17n
* ngspice 45 can report a false first crossing just before from, as in the vco bench, so
* the count then starts at the next rising edge
let first = 1
if tfirst lt 17n
  let first = 2
  meas tran tfirst when v(ck0)=0.9 rise=2 from=17n
end
let sixth = first + 5
meas tran tlast when v(ck0)=0.9 rise=$&sixth from=17n
* A ring that never restarts leaves tlast unmeasured, so restart stays 0 and no line is printed.
let restart = 0
if swing lt 0.1
  let restart = 1e-9 * 5 / (tlast - tfirst)
end
if restart gt 0
  echo "restart_ghz = $&restart"
end
.endc
.end
