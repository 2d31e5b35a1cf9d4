* ring_vco phases and output edges at 1 GHz at {{ corner.name }}
* Written by delay-window phases. The corner's .lib, .temp and .param lines and the
* extracted ring from signoff extract follow the title.
.options klu

* supplies, enable and control
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vctrl vctrl 0 {{ vctrl_lo }}

* ring with the macro's load on every output
Xdut vdd 0 vctrl en vn vbp {{ outputs | join(" ") }} ring_vco
{% if load %}
{{ load }}
{% else %}
.param cload={{ cload }}
{% for net in outputs %}
C{{ net }} {{ net }} 0 {cload}
{% endfor %}
{% endif %}

* vdd is also a node, so the control block takes the supply by another name
.csparam supply={vdd}

.control
set num_threads=1
set numdgt=12
save {% for j in range(8) %}v(xdut.p{{ j }}) {% endfor %}{% for net in outputs %}v({{ net }}) {% endfor %}{% for net in watched %}v({{ net }}) {% endfor %}

let half = supply / 2
let settle = {{ settle }}n
let steps = {{ steps }}
let tolerance = {{ tolerance }}

* Search vctrl by regula falsi with the Illinois halving, from vctrl_lo and vctrl_hi. Each
* run starts the ring from rest, and the run after the last search run is the final one.
let va = {{ vctrl_lo }}
let vb = {{ vctrl_hi }}
let ga = 0
let gb = 0
let side = 0
let vnow = va
let index = 0
let final = 0
let done = 0
echo "  run  vctrl_v  f_ghz"
while index le steps
  alter vctrl dc = $&vnow
  * The search runs take a 10 ps step limit, which reads the extracted ring's frequency
  * 0.04% below the final run's 5 ps and takes half the time.
  if final
    tran {{ final_step }}p {{ stop }}n 0 {{ final_step }}p
  else
    tran {{ search_step }}p {{ stop }}n 0 {{ search_step }}p
  end

  * stop on a ring with fewer than two rising samples after settling
  let high = v(xdut.p0) ge half
  let samples = length(high)
  let rises = (high[1, samples - 1] - high[0, samples - 2]) gt 0
  let counted = rises * (time[1, samples - 1] gt settle + 25p)
  let crossings = floor(mean(counted) * length(counted) + 0.5)
  if crossings lt 2
    let stalled_vctrl = vnow
    print stalled_vctrl
    break
  end

  * find the first and last rising edges of node 0 after settling
  let tfirst = -1
  meas tran tfirst when v(xdut.p0)=$&half rise=1 from=$&settle
  * ngspice 45 reports a false first crossing before from when from lies one sample
  * ahead of a true one, so the count then starts at the second crossing.
  if tfirst lt settle
    meas tran tfirst when v(xdut.p0)=$&half rise=2 from=$&settle
  end
  let tlast = -1
  meas tran tlast when v(xdut.p0)=$&half rise=last from=$&settle

  * Count the periods edge by edge from tfirst to tlast. A failed measure keeps the
  * preset -1, which ends the count without a period.
  let periods = 0
  let tedge = tfirst
  let counting = (tfirst gt settle) & (tlast gt tfirst)
  while counting
    let tfrom = tedge + 50p
    let tnext = -1
    meas tran tnext when v(xdut.p0)=$&half rise=1 from=$&tfrom
    let counting = (tnext gt tfrom) & (tnext lt tlast + 1p)
    if counting
      let tedge = tnext
      let periods = periods + 1
      let counting = (tedge lt tlast - 1p) & (periods lt 1000)
    end
  end
  if (periods lt 1) | (abs(tedge - tlast) gt 1p)
    let unread_vctrl = vnow
    print unread_vctrl
    break
  end
  let period = (tlast - tfirst) / periods
  let fnow = 1e-9 / period
  let runs = index + 1
  echo "  $&runs  $&vnow  $&fnow"
  if final
    let done = 1
    break
  end

  * take the run into the bracket and place the next vctrl
  let g = fnow - 1
  if index eq 0
    let ga = g
    let vnow = vb
  else
    if index eq 1
      let gb = g
      let f_lo_ghz = ga + 1
      let f_hi_ghz = gb + 1
      print f_lo_ghz
      print f_hi_ghz
      if ga * gb ge 0
        break
      end
    else
      if g * gb gt 0
        let vb = vnow
        let gb = g
        if side eq -1
          let ga = ga / 2
        end
        let side = -1
      else
        let va = vnow
        let ga = g
        if side eq 1
          let gb = gb / 2
        end
        let side = 1
      end
    end
    let vnow = (va * gb - vb * ga) / (gb - ga)
    if (abs(g) lt tolerance) | (index ge steps - 1)
      let final = 1
    end
  end
  let index = index + 1
end

* print the final run's figures, only after a whole search
if done
  let vctrl_v = vnow
  let search_runs = index
  print vctrl_v
  print search_runs
  print periods
  print period

  * take the first rising edge of node 0 after settling as the reference
  let tref = tfirst
  print tref

  * Each edge is measured under another name, because meas prints its value even where
  * it lies before from. An edge not found prints nothing.
{% for name, node, sense, start in edges %}
  let tfrom = tref{{ start }}
  let t_{{ name }} = -1
  meas tran t_{{ name }} when v({{ node }})=$&half {{ sense }}=1 from=$&tfrom
  if (t_{{ name }} lt tfrom) & (t_{{ name }} gt 0)
    meas tran t_{{ name }} when v({{ node }})=$&half {{ sense }}=2 from=$&tfrom
  end
  if t_{{ name }} gt tfrom
    let {{ name }} = t_{{ name }}
    print {{ name }}
  end
{% endfor %}
end
.endc
.end
