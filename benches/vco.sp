* ring_vco tuning range and gain

* ramp the supply, then raise en
.param ten=2n
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})

* start vctrl at vctrl_lo until .control writes the staircase
Vctrl vctrl 0 pwl(0 {vctrl_lo} 1n {vctrl_lo})

* pass the corner's control range to .control
.csparam vctrl_lo={vctrl_lo}
.csparam vctrl_hi={vctrl_hi}
.csparam ten={ten}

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

* define the staircase: 30 mV steps over the range where 1 GHz falls at the corners
compose level values $&vctrl_lo
+ 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20
+ 1.23 1.26 $&vctrl_hi
let steps = length(level)

* hold vctrl_lo for 31 ns, 10.5 cycles of the 0.34 GHz floor at ss_hot
let thold = 31n
let tstep = 2.2n
let tedge = 20p
let tsettle = 400p
* the last step, vctrl_hi, is held longer so that a slow ring still shows whole periods
let tlast = 4n
let tfirst = ten + thold
let tstop = tfirst + (steps - 2) * tstep + tlast

* write the staircase into the pwl source
let points = vector(4 * steps)
let points[1] = level[0]
let k = 1
while k < steps
  let points[4 * k - 2] = tfirst + (k - 1) * tstep
  let points[4 * k - 1] = level[k - 1]
  let points[4 * k] = tfirst + (k - 1) * tstep + tedge
  let points[4 * k + 1] = level[k]
  let k = k + 1
end
let points[4 * steps - 2] = tstop
let points[4 * steps - 1] = level[steps - 1]
alter @vctrl[pwl] = points

save v(ck0) v(ck4) i(vdd)
tran 10p $&tstop 0 10p

* find the sign changes of the differential output
let vd = v(ck0) - v(ck4)
let samples = length(vd)
let high = vd ge 0
let flip = abs(high[1, samples - 1] - high[0, samples - 2])
let tflip = time[1, samples - 1]

* measure each step over its last cycles
let freq = vector(steps) * 0 - 1
let idd = vector(steps) * 0 - 1
let k = 0
while k < steps
  if k = 0
    let wstart = tfirst - 12n
  else
    let wstart = tfirst + (k - 1) * tstep + tsettle
  end
  let wstop = tfirst + k * tstep
  if k = steps - 1
    let wstop = tstop
  end
  * Count only flips one step limit inside the window, because the measure may
  * place a crossing at either edge outside it.
  let counted = flip * (tflip gt wstart + 10p) * (tflip lt wstop - 10p)
  let crossings = floor(mean(counted) * length(counted) + 0.5)
  * The end steps always run the measures, so a stalled ring fails them.
  if (crossings ge 3) | (k = 0) | (k = steps - 1)
    unlet tcross1 tcross2 tcrossn tcrossp
    meas tran tcross1 when vd=0 cross=1 from=$&wstart to=$&wstop
    * ngspice 45 reports a false first crossing before from when from lies one sample
    * ahead of a true one, so the count then starts at the second crossing.
    let first = 1
    if tcross1 lt wstart
      let first = 2
      unlet tcross1
      meas tran tcross1 when vd=0 cross=2 from=$&wstart to=$&wstop
    end
    let second = first + 1
    meas tran tcross2 when vd=0 cross=$&second from=$&wstart to=$&wstop
    meas tran tcrossn when vd=0 cross=last from=$&wstart to=$&wstop
    * Span whole periods only, because rising and falling crossings of an
    * extracted ring alternate in spacing.
    let periods = floor(floor((tcrossn - tcross1) / (tcross2 - tcross1) + 0.5) / 2)
    if periods gt 0
      let last = 2 * periods + first
      meas tran tcrossp when vd=0 cross=$&last from=$&wstart to=$&wstop
      let freq[k] = 1e-9 * periods / (tcrossp - tcross1)
    end
  end

  * average the supply current over the same periods
  * A window that ngspice cannot place averages to 0, so only steps with a frequency
  * are measured. The source's current flows into its plus node, so the ring reads negative.
  let fstep = freq[k]
  if fstep gt 0
    unlet iavg
    meas tran iavg avg i(vdd) from=$&tcross1 to=$&tcrossp
    let idd[k] = -iavg
  end
  let k = k + 1
end

* print the tuning curve
echo "  vctrl_v  f_ghz"
let k = 0
while k < steps
  let vstep = level[k]
  let fstep = freq[k]
  if fstep gt 0
    echo "  $&vstep  $&fstep"
  end
  let k = k + 1
end

* take Kvco between adjacent steps whose mean frequency lies in the band
* Periods read to about 0.1% over 30 mV steps, so a linear curve reads up to about 1.1.
let kvmax = 0
let kvmin = 1e30
let segments = 0
let k = 1
while k < steps
  let fa = freq[k - 1]
  let fb = freq[k]
  let fmid = (fa + fb) / 2
  if (fa gt 0) & (fb gt 0) & (fmid ge 0.9) & (fmid le 1.1)
    let kv = (fb - fa) / (level[k] - level[k - 1])
    if kv gt kvmax
      let kvmax = kv
    end
    if kv lt kvmin
      let kvmin = kv
    end
    let segments = segments + 1
  end
  let k = k + 1
end

* interpolate the supply current in frequency to 1 GHz
let iring = -1
let k = 1
while k < steps
  let fa = freq[k - 1]
  let fb = freq[k]
  let ia = idd[k - 1]
  let ib = idd[k]
  if (fa gt 0) & (fa lt 1.0) & (fb ge 1.0) & (ia gt 0) & (ib gt 0)
    let iring = 1e3 * (ia + (ib - ia) * (1.0 - fa) / (fb - fa))
    break
  end
  let k = k + 1
end

* report the figures
let fmin = freq[0]
let fmax = freq[steps - 1]
if fmin gt 0
  echo "fmin_ghz = $&fmin"
end
if fmax gt 0
  echo "fmax_ghz = $&fmax"
end
* A falling or flat curve in the band gives no spread.
if (segments ge 2) & (kvmin gt 0)
  let spread = kvmax / kvmin
  echo "kvco_spread = $&spread"
end
if iring gt 0
  echo "ring_idd_ma = $&iring"
end
.endc
.end
