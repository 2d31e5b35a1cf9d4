* ring_vco frequency and supply current at fixed vctrl
* studies/sizing/run.py writes this deck into build/studies/sizing/NODECAP/SET/CORNER/ with the
* corner's .lib, .temp and .param lines and the size set's netlist after this title,
* and runs it there.

* ramp both supplies, then raise en
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddb vddb 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vctrl vctrl 0 0.3

* two AO22 inputs and one driver input on each output the macro uses (studies/load)
.param cload=9.6f

* the blends and blend dummies draw from vddb
Xdut vdd vddb 0 vctrl en vn vbp ck0 ck4 b0 b3 b4 b7 ring_vco
Cck0 ck0 0 {cload}
Cck4 ck4 0 {cload}
Cb0 b0 0 {cload}
Cb3 b3 0 {cload}
Cb4 b4 0 {cload}
Cb7 b7 0 {cload}

.options klu

.control
set num_threads=1
save v(xdut.p0) v(xdut.p4) v(b0) v(ck0) i(vdd) i(vddb)

* list the points, with 0.3 V first for fmin and 1.5 V last for fmax
compose level values 0.3 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.5
let points = length(level)

* Read every point from 14 ns, 12 ns after en rises. The bias branch charges the gates of
* the PMOS starving devices slowly, so at ss_hot and fs_hot near 1 GHz the period is still
* 0.1% long 10 ns after en rises. Points below 0.45 V run to 46 ns, 10 periods of a
* 0.3 GHz ring, and the others to 22 ns.
let wstart = 14n
let tshort = 22n
let tlong = 46n

let k = 0
while k < points
  * clear the last point's figures, so that a failed measure prints none
  unlet trise1 tfirst tmid tlast freq drift iring iblend ring_ma blend_ma
  unlet tbr tbf tcr tcf b_high ck_high
  let vpoint = level[k]
  alter vctrl dc = $&vpoint
  let tstop = tshort
  if vpoint lt 0.45
    let tstop = tlong
  end
  tran 10p $&tstop 0 10p

  * count the rising crossings of p0 - p4 in the window on the samples
  * A crossing within one step of either end is left out, because the measure may place it
  * on the other side, so the count is never more than the measure finds.
  let vd = v(xdut.p0) - v(xdut.p4)
  let samples = length(vd)
  let rising = (vd[1, samples - 1] ge 0) * (vd[0, samples - 2] lt 0)
  let trising = time[1, samples - 1]
  let counted = rising * (trising gt wstart + 10p) * (trising lt tstop - 10p)
  let crossings = floor(mean(counted) * length(counted) + 0.5)
  echo "vctrl_$&k = $&vpoint"
  echo "crossings_$&k = $&crossings"

  * span the counted crossings, with a mid one to tell a drifting ring
  * ngspice 45 reports a false crossing before from when from lies one sample ahead of
  * a true one, so the count then starts at the next rising crossing.
  if crossings ge 3
    meas tran trise1 when vd=0 rise=1 from=$&wstart to=$&tstop
    let first = 1
    if trise1 lt wstart
      let first = 2
    end
    let last = first + crossings - 1
    let mid = first + floor((crossings - 1) / 2)
    meas tran tfirst when vd=0 rise=$&first from=$&wstart to=$&tstop
    meas tran tmid when vd=0 rise=$&mid from=$&wstart to=$&tstop
    meas tran tlast when vd=0 rise=$&last from=$&wstart to=$&tstop
    let freq = 1e-9 * (last - first) / (tlast - tfirst)
    let drift = (last - mid) / (tlast - tmid) / ((mid - first) / (tmid - tfirst)) - 1
    echo "ghz_$&k = $&freq"
    echo "drift_$&k = $&drift"

    * average both supply currents over the same periods
    * The source's current flows into its plus node, so the ring reads negative.
    meas tran iring avg i(vdd) from=$&tfirst to=$&tlast
    meas tran iblend avg i(vddb) from=$&tfirst to=$&tlast
    let ring_ma = -1e3 * iring
    let blend_ma = -1e3 * iblend
    echo "ring_ma_$&k = $&ring_ma"
    echo "blend_ma_$&k = $&blend_ma"

    * high time of an interpolating (b0) and a joined (ck0) blend output from a rising vdd/2
    * crossing to the next falling one, in ns; the detector takes A from a rising edge of one
    * blend output and a falling edge of another, so T0 moves with the high time
    * A point where a measure fails prints no high time: a failed measure leaves its
    * vector at -1.
    let tbf = -1
    let tcf = -1
    meas tran tbr when v(b0)=0.9 rise=1 from=$&tfirst to=$&tlast
    meas tran tbf when v(b0)=0.9 fall=1 from=$&tbr to=$&tstop
    meas tran tcr when v(ck0)=0.9 rise=1 from=$&tfirst to=$&tlast
    meas tran tcf when v(ck0)=0.9 fall=1 from=$&tcr to=$&tstop
    if tbf > 0
      let b_high = 1e9 * (tbf - tbr)
      echo "b_high_$&k = $&b_high"
    end
    if tcf > 0
      let ck_high = 1e9 * (tcf - tcr)
      echo "ck_high_$&k = $&ck_high"
    end
  end
  let k = k + 1
end
.endc

.end
