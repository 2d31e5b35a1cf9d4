* ring_vco: restart from the stuck state, tuning range and gain, and hold by en low, in one transient

* The run, in order; the times are set in the control block:
* 1. vdd ramps with en high, and switches hold the ring in the stuck state
* 2. en low for 3 ns, then high at vctrl_stuck: the ring must restart
* 3. vctrl_hi, then vctrl_lo, each held for whole periods
* 4. a slow ramp of vctrl over the range where 1 GHz falls at the corners, read period by
*    period for the gain and the supply current at 1 GHz
* 5. en low, at vctrl_hi and then at vctrl_lo: the ring must stand still
* With en low the bias branch holds vbp at vdd, and it brings vbp back slowly at vctrl_lo,
* so en falls last.

Vdd vdd 0 pwl(0 0 1n {vdd})
.param vctrl_stuck=1.0
* en, vctrl and the switches' control are written by the control block
Ven en 0 pwl(0 0 1n {vdd})
Vctrl vctrl 0 pwl(0 {vctrl_stuck} 1n {vctrl_stuck})
Vhold hold 0 pwl(0 {vdd} 1n {vdd})

* pass the corner's control range, the stuck point and the supply to the control block
.csparam vctrl_lo={vctrl_lo}
.csparam vctrl_hi={vctrl_hi}
.csparam vctrl_stuck={vctrl_stuck}
.csparam vdd={vdd}

* Switches on the ring nodes hold the stuck state until en first falls: stages 1 and 3 with
* both outputs low, stages 2 and 4 with both high. The state satisfies every inverter, so the
* switches fight only the latches, and the pulse starts from it at every corner, whether or
* not the state would last alone. The switches belong to the bench only.
.model hold_sw sw vt=0.9 vh=0.1 ron=100 roff=1e9
Shold0 xdut.p0 0 hold 0 hold_sw
Shold4 xdut.p4 0 hold 0 hold_sw
Shold2 xdut.p2 0 hold 0 hold_sw
Shold6 xdut.p6 0 hold 0 hold_sw
Shold5 xdut.p5 vdd hold 0 hold_sw
Shold1 xdut.p1 vdd hold 0 hold_sw
Shold7 xdut.p7 vdd hold 0 hold_sw
Shold3 xdut.p3 vdd hold 0 hold_sw

* each output the macro uses carries two AO22 inputs and one driver input: 9.6 fF and 3.8 fF
* on the extracted cells at tt (studies/load)
.param cload=13.4f

Xdut vdd 0 vctrl en vn vbp ck0 ck4 b0 b3 b4 b7 ring_vco
Cck0 ck0 0 {cload}
Cck4 ck4 0 {cload}
Cb0 b0 0 {cload}
Cb3 b3 0 {cload}
Cb4 b4 0 {cload}
Cb7 b7 0 {cload}

.options klu

.control
set num_threads=1

* 1 and 2: the stuck state until 1.5 ns, en low for 3 ns, and the restart read from 3.5 ns
* after en rises, over 3 ns, one whole period at 0.5 GHz or faster wherever the first
* crossing falls, since a period needs three crossings: with en low vbp stands at vdd, and
* the bias branch takes up to about 3 ns to bring it back and the ring up to speed
let tedge = 20p
let tfall = 1.5n
let trise = tfall + 3n
* 3: vctrl_hi for 2.8 ns, read over the last 2 ns, one whole period at 0.75 GHz or faster,
* after the bias branch has settled from the step; then vctrl_lo for 7.5 ns, read over the
* last 6 ns, one whole period at 0.25 GHz or faster
let thi = trise + 6.5n
let tlo = thi + 2.8n
let tramp = tlo + 7.5n
* 4: vctrl jumps to vramp0, settles for 0.8 ns and rises at 25 mV/ns to vramp1; a period of
* 1 ns then spans 25 mV; the ramp holds the band from 0.9 GHz to 1.1 GHz at every corner,
* down to ff_hot, where the ring ran at 1.00 GHz already at 0.70 V in a run of this work
let vramp0 = 0.6
let vramp1 = 1.12
let rate = 25e6
let tr0 = tramp + 0.8n
let tr1 = tr0 + (vramp1 - vramp0) / rate
* 5: en low from tr1; vctrl_hi from 0.5 ns later and vctrl_lo 4 ns after that, each read
* over its last 1.5 ns, half a period of a ring at 0.33 GHz; at the slow corners the ring
* takes about 2 ns after en falls to come to rest once the bias is cut
let tholdhi = tr1 + 0.5n
let tholdlo = tholdhi + 4n
let tstop = tholdlo + 2n

* en: high with vdd, low from tfall to trise, and low again from tr1
let enp = vector(16) * 0
let enp[2] = 1n
let enp[3] = $&vdd
let enp[4] = tfall
let enp[5] = $&vdd
let enp[6] = tfall + tedge
let enp[8] = trise
let enp[10] = trise + tedge
let enp[11] = $&vdd
let enp[12] = tr1
let enp[13] = $&vdd
let enp[14] = tr1 + tedge
alter @ven[pwl] = enp
* the switches open as en first falls
let holdp = vector(8) * 0
let holdp[1] = $&vdd
let holdp[2] = tfall
let holdp[3] = $&vdd
let holdp[4] = tfall + tedge
let holdp[6] = tstop
alter @vhold[pwl] = holdp
* vctrl: the stuck point, vctrl_hi, vctrl_lo, the ramp, and with en low vctrl_hi and vctrl_lo
let vp = vector(28) * 0
let vp[1] = $&vctrl_stuck
let vp[2] = thi
let vp[3] = $&vctrl_stuck
let vp[4] = thi + tedge
let vp[5] = $&vctrl_hi
let vp[6] = tlo
let vp[7] = $&vctrl_hi
let vp[8] = tlo + tedge
let vp[9] = $&vctrl_lo
let vp[10] = tramp
let vp[11] = $&vctrl_lo
let vp[12] = tramp + tedge
let vp[13] = vramp0
let vp[14] = tr0
let vp[15] = vramp0
let vp[16] = tr1
let vp[17] = vramp1
let vp[18] = tholdhi
let vp[19] = vramp1
let vp[20] = tholdhi + tedge
let vp[21] = $&vctrl_hi
let vp[22] = tholdlo
let vp[23] = $&vctrl_hi
let vp[24] = tholdlo + tedge
let vp[25] = $&vctrl_lo
let vp[26] = tstop
let vp[27] = $&vctrl_lo
alter @vctrl[pwl] = vp

save v(ck0) v(ck4) i(vdd)
* a 25 ps step limit reads the extracted ring's frequency 0.4% below a 5 ps one, and takes
* 15% less time than 20 ps
tran 25p $&tstop 0 25p

* the stuck state before the pulse, for a restart figure only from a run held still
meas tran top0 max v(ck0) from=1.0n to=$&tfall
meas tran bottom0 min v(ck0) from=1.0n to=$&tfall
meas tran top4 max v(ck4) from=1.0n to=$&tfall
meas tran bottom4 min v(ck4) from=1.0n to=$&tfall
let stuck = max(top0 - bottom0, top4 - bottom4)
echo "stuck_swing_v = $&stuck"

* swing of the outputs with en low, at vctrl_hi and at vctrl_lo
let hstart = tholdlo - 1.5n
let lstart = tstop - 1.5n
meas tran top0 max v(ck0) from=$&hstart to=$&tholdlo
meas tran bottom0 min v(ck0) from=$&hstart to=$&tholdlo
meas tran top4 max v(ck4) from=$&hstart to=$&tholdlo
meas tran bottom4 min v(ck4) from=$&hstart to=$&tholdlo
let swing_hi = max(top0 - bottom0, top4 - bottom4)
meas tran top0 max v(ck0) from=$&lstart to=$&tstop
meas tran bottom0 min v(ck0) from=$&lstart to=$&tstop
meas tran top4 max v(ck4) from=$&lstart to=$&tstop
meas tran bottom4 min v(ck4) from=$&lstart to=$&tstop
let swing_lo = max(top0 - bottom0, top4 - bottom4)
* the swing before en falls, so that a dead ring prints no hold figure
let rstart = tr1 - 1.5n
meas tran toprun max v(ck0) from=$&rstart to=$&tr1
meas tran bottomrun min v(ck0) from=$&rstart to=$&tr1

* find the sign changes of the differential output
let vd = v(ck0) - v(ck4)
let samples = length(vd)
let high = vd ge 0
let flip = abs(high[1, samples - 1] - high[0, samples - 2])
let tflip = time[1, samples - 1]

* three held windows: the restart at vctrl_stuck, vctrl_hi and vctrl_lo
let wstart = vector(3) * 0
let wstop = vector(3) * 0
let wstart[0] = trise + 3.5n
let wstop[0] = thi
let wstart[1] = thi + 0.8n
let wstop[1] = tlo
let wstart[2] = tlo + 1.5n
let wstop[2] = tramp
let held = vector(3) * 0 - 1
let heldi = vector(3) * 0 - 1
let k = 0
while k < 3
  let ws = wstart[k]
  let we = wstop[k]
  * Count only flips one step limit inside the window, because the measure may
  * place a crossing at either edge outside it.
  let counted = flip * (tflip gt ws + 25p) * (tflip lt we - 25p)
  let crossings = floor(mean(counted) * length(counted) + 0.5)
  * vctrl_hi and vctrl_lo always run the measures, so a stalled ring fails them.
  if (crossings ge 3) | (k gt 0)
    unlet tcross1 tcross2 tcrossn tcrossp periods
    meas tran tcross1 when vd=0 cross=1 from=$&ws to=$&we
    * ngspice 45 reports a false first crossing before from when from lies one sample
    * ahead of a true one, so the count then starts at the second crossing.
    let first = 1
    if tcross1 lt ws
      let first = 2
      unlet tcross1
      meas tran tcross1 when vd=0 cross=2 from=$&ws to=$&we
    end
    let second = first + 1
    meas tran tcross2 when vd=0 cross=$&second from=$&ws to=$&we
    meas tran tcrossn when vd=0 cross=last from=$&ws to=$&we
    * Span whole periods only, because rising and falling crossings of an
    * extracted ring alternate in spacing.
    let periods = floor(floor((tcrossn - tcross1) / (tcross2 - tcross1) + 0.5) / 2)
    if periods gt 0
      let last = 2 * periods + first
      meas tran tcrossp when vd=0 cross=$&last from=$&ws to=$&we
      let held[k] = 1e-9 * periods / (tcrossp - tcross1)
      * A window that ngspice cannot place averages to 0, so only windows with a
      * frequency are averaged. The source's current flows into its plus node, so the
      * ring reads negative.
      unlet iavg
      meas tran iavg avg i(vdd) from=$&tcross1 to=$&tcrossp
      let heldi[k] = -iavg
    end
  end
  let k = k + 1
end

* the ramp, period by period: every crossing in it, then one point for each whole period
* between alternate crossings, at the vctrl of the period's middle
let counted = flip * (tflip gt tr0 + 25p) * (tflip lt tr1 - 25p)
let crossings = floor(mean(counted) * length(counted) + 0.5)
let points = floor((crossings - 1) / 2)
if points lt 0
  let points = 0
end
let steps = points + 2
let level = vector(steps) * 0
let freq = vector(steps) * 0 - 1
let idd = vector(steps) * 0 - 1
let level[0] = $&vctrl_lo
let freq[0] = held[2]
let idd[0] = heldi[2]
let level[steps - 1] = $&vctrl_hi
let freq[steps - 1] = held[1]
let idd[steps - 1] = heldi[1]
let lost = 0
if points gt 0
  let tc = vector(2 * points + 1) * 0
  let first = 1
  unlet tcross
  meas tran tcross when vd=0 cross=1 from=$&tr0 to=$&tr1
  if tcross lt tr0
    let first = 2
  end
  let j = 0
  while j < 2 * points + 1
    let n = first + j
    * a crossing that the measure cannot place keeps -1 and voids the ramp's figures
    let tcross = -1
    meas tran tcross when vd=0 cross=$&n from=$&tr0 to=$&tr1
    let tc[j] = tcross
    if tcross lt tr0
      let lost = 1
    end
    let j = j + 1
  end
  let i = 0
  while i < points
    let ta = tc[2 * i]
    let tb = tc[2 * i + 2]
    let level[i + 1] = vramp0 + rate * ((ta + tb) / 2 - tr0)
    let freq[i + 1] = 1e-9 / (tb - ta)
    unlet iavg
    meas tran iavg avg i(vdd) from=$&ta to=$&tb
    let idd[i + 1] = -iavg
    let i = i + 1
  end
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

* take Kvco between adjacent points whose mean frequency lies in the band, and at each edge
* of the band between the slopes either side of it, interpolated in their mean frequency
* Periods read to about 0.06%, so over the 25 mV of a period near 1 GHz the spread of a
* linear curve reads up to about 1.1 (1.109 on the ideal linear ring of tests/test_benches.py). Without the edges the spread would stop up to one
* period inside the band, and move as the ring's phase at the ramp's start places the periods.
let kvmax = 0
let kvmin = 1e30
let segments = 0
let fprev = -1
let kprev = 0
let k = 1
while k < steps
  let fa = freq[k - 1]
  let fb = freq[k]
  let fmid = (fa + fb) / 2
  let found = vector(3) * 0
  let use = vector(3) * 0
  if (fa gt 0) & (fb gt 0)
    let kv = (fb - fa) / (level[k] - level[k - 1])
    if (fmid ge 0.9) & (fmid le 1.1)
      let found[0] = kv
      let use[0] = 1
      let segments = segments + 1
    end
    if fprev gt 0
      if (fprev - 0.9) * (fmid - 0.9) lt 0
        let found[1] = kprev + (kv - kprev) * (0.9 - fprev) / (fmid - fprev)
        let use[1] = 1
      end
      if (fprev - 1.1) * (fmid - 1.1) lt 0
        let found[2] = kprev + (kv - kprev) * (1.1 - fprev) / (fmid - fprev)
        let use[2] = 1
      end
    end
    let fprev = fmid
    let kprev = kv
  else
    let fprev = -1
  end
  let c = 0
  while c < 3
    if use[c] gt 0
      if found[c] gt kvmax
        let kvmax = found[c]
      end
      if found[c] lt kvmin
        let kvmin = found[c]
      end
    end
    let c = c + 1
  end
  let k = k + 1
end

* interpolate the supply current in frequency to 1 GHz, only where the ramp gave a point,
* so that a ring silent on the ramp is not read across the whole range from vctrl_lo to
* vctrl_hi
let iring = -1
let k = 1
if points lt 1
  let k = steps
end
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
let fmin = held[2]
let fmax = held[1]
let restart = held[0]
if fmin gt 0
  echo "fmin_ghz = $&fmin"
end
if fmax gt 0
  echo "fmax_ghz = $&fmax"
end
* A falling or flat curve in the band gives no spread.
if (segments ge 2) & (kvmin gt 0) & (lost eq 0)
  let spread = kvmax / kvmin
  echo "kvco_spread = $&spread"
end
if (iring gt 0) & (lost eq 0)
  echo "ring_idd_ma = $&iring"
end
* restart only from a run held still before the pulse
if (stuck lt 0.1) & (restart gt 0)
  echo "restart_ghz = $&restart"
end
* hold only where the ring ran before en fell
if toprun - bottomrun gt 0.9
  let hold = max(swing_hi, swing_lo)
  echo "hold_swing_v = $&hold"
  echo "hold_hi_swing_v = $&swing_hi"
  echo "hold_lo_swing_v = $&swing_lo"
end
.endc
.end
