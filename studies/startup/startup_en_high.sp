* ring_vco start-up with en tied high
* studies/startup/run.py writes this deck into build/startup/CORNER/ with the corner's
* .lib, .temp and .param lines and every schematic netlist of build/netlist/ after
* this title, and runs it there.

* drive the supply, enable and control voltage, which .control sets for each case
Vdd vdd 0 pwl(0 0 1n 1.8)
Ven en 0 pwl(0 0 1n 1.8)
Vctrl vctrl 0 0.9

* load every output with two AO22 inputs and one driver input
.param cload=9.6f
Xdut vdd 0 vctrl en vn vbp ck0 ck4 b0 b3 b4 b7 ring_vco
Cck0 ck0 0 {cload}
Cck4 ck4 0 {cload}
Cb0 b0 0 {cload}
Cb3 b3 0 {cload}
Cb4 b4 0 {cload}
Cb7 b7 0 {cload}

* kick p0 with a charge, used only in the stuck-state cases
Ikick 0 xdut.p0 pwl(0 0 1 0)

* steer the operating point to the stuck state: stages 1 and 3 low, 2 and 4 high
* A .nodeset is used in place of an .ic, because the solver must then find a true
* equilibrium there, and because it leaves the ramp cases, which start at 0 V, alone.
.nodeset v(xdut.p0)=0 v(xdut.p4)=0 v(xdut.p5)=1.8 v(xdut.p1)=1.8
+ v(xdut.p2)=0 v(xdut.p6)=0 v(xdut.p7)=1.8 v(xdut.p3)=1.8

.options klu

.control
set num_threads=1
save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)

* list the cases: vdd ramp time (0 for a supply already up) and vctrl
compose ramps values 1n 1n 1n 50n 50n 50n 0 0 0
compose controls values 0.3 0.9 1.5 0.3 0.9 1.5 0.3 0.9 1.5
let cases = length(ramps)

* run each case
let case = 0
while case < cases
  let ramp = ramps[case]
  let vc = controls[case]
  alter vctrl dc = $&vc

  * ramp vdd with en tied to it, or start both at 1.8 V, kick p0 at 2 ns and 10 ns
  * and pull en low from 20 ns to 23 ns
  if ramp gt 0
    let tstop = ramp + 30n
    compose supply values 0 0 $&ramp 1.8
    compose enable values 0 0 $&ramp 1.8
    compose kick values 0 0 1 0
  else
    let tstop = 40n
    compose supply values 0 1.8 1 1.8
    compose enable values 0 1.8 20n 1.8 20.05n 0 23n 0 23.05n 1.8
    * Pulses of 100 ps at 20 uA and 200 uA move p0 by about 30 mV and 300 mV.
    compose kick values 0 0 2n 0 2.02n 20u 2.1n 20u 2.12n 0
    + 10n 0 10.02n 200u 10.1n 200u 10.12n 0
  end
  alter @vdd[pwl] = supply
  alter @ven[pwl] = enable
  alter @ikick[pwl] = kick
  tran 10p $&tstop 0 10p

  * find where p0 and p4 cross
  let vd = v(xdut.p0) - v(xdut.p4)
  let samples = length(vd)
  let high = vd ge 0
  let flip = abs(high[1, samples - 1] - high[0, samples - 2])
  let tflip = time[1, samples - 1]

  * measure the swing of p0 - p4 and its crossings in the last 10 ns
  * A stuck ring holds p0 and p4 together, and its crossings are numerical noise.
  let window = (time gt tstop - 10n)
  let swing = vecmax(vd * window) - vecmin(vd * window)
  let late = flip * (tflip gt tstop - 10n)
  let fghz = floor(mean(late) * length(late) + 0.5) / 20
  let s1a = v(xdut.p0)[samples - 1]
  let s1b = v(xdut.p4)[samples - 1]
  let s2a = v(xdut.p5)[samples - 1]
  let s2b = v(xdut.p1)[samples - 1]
  let s3a = v(xdut.p2)[samples - 1]
  let s3b = v(xdut.p6)[samples - 1]
  let s4a = v(xdut.p7)[samples - 1]
  let s4b = v(xdut.p3)[samples - 1]

  * report the case
  if ramp gt 0
    let rampns = ramp * 1e9
    echo "case $&case: vdd ramp $&rampns ns, en tied high, vctrl $&vc V"
  else
    let small = (time gt 2n) * (time lt 3n)
    let peak1 = vecmax(abs(vd) * small)
    let settled = (time gt 5n) * (time lt 10n)
    let swing1 = vecmax(vd * settled) - vecmin(vd * settled)
    let large = (time gt 10n) * (time lt 11n)
    let peak2 = vecmax(abs(vd) * large)
    let before = (time gt 15n) * (time lt 20n)
    let swing2 = vecmax(vd * before) - vecmin(vd * before)
    let s1a0 = v(xdut.p0)[0]
    let s1b0 = v(xdut.p4)[0]
    let s2a0 = v(xdut.p5)[0]
    let s2b0 = v(xdut.p1)[0]
    echo "case $&case: stuck state at t = 0, vctrl $&vc V, en low from 20 ns to 23 ns"
    echo "case $&case start: stage 1 $&s1a0 $&s1b0 V, stage 2 $&s2a0 $&s2b0 V"
    echo "case $&case kick at 2 ns: p0 - p4 peak $&peak1 V, swing from 5 ns to 10 ns $&swing1 V"
    echo "case $&case kick at 10 ns: p0 - p4 peak $&peak2 V, swing from 15 ns to 20 ns $&swing2 V"
  end
  if swing gt 1
    echo "case $&case: running at $&fghz GHz in the last 10 ns, p0 - p4 swing $&swing V"
  else
    echo "case $&case: static in the last 10 ns, p0 - p4 swing $&swing V"
  end
  echo "case $&case end: stage 1 $&s1a $&s1b, stage 2 $&s2a $&s2b, stage 3 $&s3a $&s3b, stage 4 $&s4a $&s4b V"
  let case = case + 1
end
.endc
.end
