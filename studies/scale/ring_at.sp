* ring_vco frequency and vdd current at one fixed vctrl, on the extracted ring
* studies/scale/run.py writes this deck into build/studies/scale/FACTOR/CORNER_VCTRL/ with
* the corner's .lib, .temp and .param lines, the extracted netlist and the point's vctrl
* after this title, and runs it there.

* ramp the supply, then raise en
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vctrl vctrl 0 {vpoint}

* every output carries two AO22 inputs and one driver input, the load of benches/vco.sp
.param cload=9.6f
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
save v(ck0) i(vdd)
tran 5p 16n 0 5p
* four periods of ck0 from its third rising crossing; a ring too slow for them prints
* nothing, since a failed measure leaves t2 at -1
let t1 = -1
let t2 = -1
meas tran t1 when v(ck0)=0.9 rise=3
meas tran t2 when v(ck0)=0.9 rise=7
if t2 > 0
  let ghz = 4e-9 / (t2 - t1)
  * the source's current flows into its plus node, so the ring reads negative
  meas tran iv avg i(vdd) from=$&t1 to=$&t2
  let ma = -1e3 * iv
  echo "ghz = $&ghz"
  echo "ma = $&ma"
end
.endc

.end
