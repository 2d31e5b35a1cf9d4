* ring_vco frequency and supply current at fixed vctrl
* studies/sizing/run.py writes this deck into build/studies/sizing/NODECAP/SET/CORNER/ with the
* corner's .lib, .temp and .param lines and the size set's netlist after this title,
* and runs it there.

* ramp both supplies, then raise en
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddb vddb 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vctrl vctrl 0 0.3

* two AO22 inputs, the load of benches/vco.sp
.param cload=6.4f

* load every output with two AO22 inputs; the blends draw from vddb
Xdut vdd vddb 0 vctrl en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 b0 b1 b2 b3 b4 b5 b6 b7 ring_vco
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
save v(xdut.p0) v(xdut.p4) v(b0) v(ck0) i(vdd) i(vddb)

* list the points, with 0.3 V first for fmin and 1.5 V last for fmax
compose level values 0.3 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05
+ 1.10 1.15 1.20 1.25 1.30 1.5
let points = length(level)

* Run the 0.3 V point for 43 ns and measure its last 35 ns, 10.5 cycles of a 0.3 GHz
* ring. Every other point is measured from 6 ns to 14 ns.
let tlong = 43n
let tsettle_lo = 8n
let tshort = 14n
let tsettle = 6n

let k = 0
while k < points
  * clear the last point's figures, so that a failed measure prints none
  unlet trise1 trise2 trisen tfirst periods freq iring iblend ring_ma blend_ma
  unlet tbr tbf tcr tcf b_high ck_high
  let vpoint = level[k]
  alter vctrl dc = $&vpoint
  if k = 0
    let tstop = tlong
    let wstart = tsettle_lo
  else
    let tstop = tshort
    let wstart = tsettle
  end
  tran 10p $&tstop 0 10p

  * span whole periods of p0 - p4 from its rising crossings
  let vd = v(xdut.p0) - v(xdut.p4)
  meas tran trise1 when vd=0 rise=1 from=$&wstart to=$&tstop
  * ngspice 45 reports a false crossing before from when from lies one sample ahead of
  * a true one, so the count then starts at the next rising crossing.
  let first = 1
  if trise1 lt wstart
    let first = 2
  end
  let second = first + 1
  meas tran tfirst when vd=0 rise=$&first from=$&wstart to=$&tstop
  meas tran trise2 when vd=0 rise=$&second from=$&wstart to=$&tstop
  meas tran trisen when vd=0 rise=last from=$&wstart to=$&tstop
  let periods = floor((trisen - tfirst) / (trise2 - tfirst) + 0.5)
  let freq = 1e-9 * periods / (trisen - tfirst)

  * average both supply currents over the same periods
  * The source's current flows into its plus node, so the ring reads negative.
  meas tran iring avg i(vdd) from=$&tfirst to=$&trisen
  meas tran iblend avg i(vddb) from=$&tfirst to=$&trisen
  let ring_ma = -1e3 * iring
  let blend_ma = -1e3 * iblend

  echo "vctrl_$&k = $&vpoint"
  echo "ghz_$&k = $&freq"
  echo "periods_$&k = $&periods"
  echo "ring_ma_$&k = $&ring_ma"
  echo "blend_ma_$&k = $&blend_ma"

  * high time of an interpolating (b0) and a joined (ck0) blend output from a rising vdd/2
  * crossing to the next falling one, in ns; the detector takes A from a rising edge of one
  * blend output and a falling edge of another, so T0 moves with the high time
  * A point where a measure fails prints no high time: a failed measure leaves its
  * vector at -1.
  let tbf = -1
  let tcf = -1
  meas tran tbr when v(b0)=0.9 rise=1 from=$&tfirst to=$&trisen
  meas tran tbf when v(b0)=0.9 fall=1 from=$&tbr to=$&tstop
  meas tran tcr when v(ck0)=0.9 rise=1 from=$&tfirst to=$&trisen
  meas tran tcf when v(ck0)=0.9 fall=1 from=$&tcr to=$&tstop
  if tbf > 0
    let b_high = 1e9 * (tbf - tbr)
    echo "b_high_$&k = $&b_high"
  end
  if tcf > 0
    let ck_high = 1e9 * (tcf - tcr)
    echo "ck_high_$&k = $&ck_high"
  end
  let k = k + 1
end
.endc

.end
