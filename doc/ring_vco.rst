Ring VCO
========

``ring_vco`` is the four-stage pseudo-differential ring of the PD/VCO macro. It holds four
instances of the stage tile ``vco_stage`` (``doc/vco_stage.rst``), the bias branch, the
enable inverter, three instances of the blend cell ``blend`` (``doc/blend.rst``) and five
of its input-only dummy ``blend_dummy`` (``doc/blend_dummy.rst``). The fourth stage feeds
the first with its outputs crossed, so the ring gives eight phases spaced by T/8 on its
nodes p0 to p7. Every node drives the next stage, its own stage's latch, and the half
inputs of two interpolating blends and one joined blend, whole or dummy, which are the
loads it carries in the macro. The cell contains only ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8`` devices.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - 0 V, also the substrate tie
   * - vctrl
     - analog input
     - control voltage, used from 0.3 V to 1.5 V; the gain is positive
   * - en
     - input
     - high runs the ring; must stay low until vdd has settled (see Start-up)
   * - vn, vbp
     - output
     - the stages' NMOS and PMOS starving gates, for the delay line, which shares the
       ring's bias
   * - ck0, ck4
     - output
     - ck0 is node p0 inverted by a joined blend and ck4 is p4 inverted, so ck4 rises with
       p0; ck4 is clk_int
   * - b0, b4
     - output
     - b0 is the blend of nodes p0 and p1, inverted, and b4 that of p4 and p5; b4 rises as
       p0 and p1 rise, T/16 after p0 and one blend delay later
   * - b3, b7
     - output
     - b3 is the blend of nodes p3 and p4, inverted, and b7 that of p7 and p0; b3 rises as
       p3 and p4 fall, T/16 before p0 and one blend delay later

The ring nodes ``p0`` to ``p7`` are labelled in the layout, and benches probe them as
``v(xdut.p0)``. In the macro every output drives two AO22 inputs and one driver input, so
every bench loads each output with 9.6 fF: 6.4 fF for the AO22 inputs
(``studies/load/ao22_input.sp``) and 3.2 fF for the driver
(``studies/load/driver_input.sp``), both simulated at tt, until those cells are drawn.

Circuit
-------

The NMOS starving devices of the tiles are driven by vn, which a pass gate (``TN`` and
``TP``) joins to vctrl while en is high. Their PMOS starving devices are driven by vbp,
which the bias branch derives from vn through an NMOS into a diode-connected PMOS. A
long-channel NMOS with its gate at en sits beside the bias-branch NMOS, and each tile has
its own floor leg, so both starving devices conduct at vctrl = 0.3 V, where the ring
still runs at every corner.

The enable inverter drives enb from en. en low cuts the starving bias: the pass gate
opens, ``CN`` pulls vn to vss, ``CP`` pulls vbp to vdd and the bias branch's floor is off.
Stage 1 takes en and enb, so en low also pulls p0 to vdd and p4 to vss and cuts stage 1's
floor leg. Stages 2 to 4 have en tied to vdd and enb to vss, which keeps their switches
off and their floor legs on. With no PMOS current they can only pull nodes low, through
their floor legs, and a node that no stage pulls low keeps its charge. With en low from the
supply ramp, the ring rested with p0 to p3 high, p1 to p3 at 1.1 V to 1.33 V, and p4 to
p7 low, a state of the running ring (schematic runs of this work, section Start-up). The switches therefore only set the
state and fight no biased stage, at any vctrl. The
pass gate is wide (8 um each side) because it charges the starving gates of four tiles
through it: narrower, at 1 um and 2 um, vn followed a step of vctrl with a time constant of
about 2 ns and carried 16 mV of ripple from the tiles' sources at tt (schematic runs of
this work, decks not kept); at 8 um the time constant is about 0.3 ns and the ripple 4 mV.

The joined blends take both outputs of one stage: the blend of stage 1 gives ck0 and
ck4. The interpolating blend I(j) takes p(j) and p(j+1) on a and b and their complements
on an and bn, so it gives b(j) and b(j+4). Only the three blend cells whose outputs the
macro uses are whole: J1 (ck0 and ck4), I0 (b0 and b4) and I3 (b3 and b7). The other five
positions (J2 to J4, I1 and I2) hold ``blend_dummy`` on the same nodes, so every node keeps
the same gate load, and no unused output switches or fights itself in an interpolator.

The ring's own sizes are the ``ring_vco`` section of ``designs/pd.json``:

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - bias branch
     - 1.2/0.15, 2 and floor 0.8/2.0, 1
     - 2.4/0.15, 2
   * - enable inverter
     - 0.42/0.15, 1
     - 0.84/0.15, 1
   * - pass gate from vctrl to vn
     - 8.0/0.15, 4
     - 8.0/0.15, 4
   * - cut: vn to vss (NMOS), vbp to vdd (PMOS)
     - 2.0/0.15, 1
     - 4.0/0.15, 2

Layout
------

The four tiles stand in two rows of two on one shared vss rail: stages 1 and 2 over
stages 4 and 3. The right-hand tiles are mirrored and the lower row is upside down, so
the cores meet in the middle, the starving devices stand at the outer ends, and the ring
turns into itself under a half turn about its centre: tile 1 onto tile 3, tile 2 onto
tile 4, and each link and blend onto its counterpart. The links of stages 1 to 2 and 3 to
4 run along their row on one third-metal track each, from the driver's output column
nearest the load to the load's gate column, over the load's core. The links of stages 2
to 3 and 4 to 1 run between the rows: a fourth-metal vertical leaves the driver's own
output track where the interpolating blend over or under the load takes the node, passes
the load's band, where a short third-metal piece takes it to the gate column, and runs on
to that blend's pin. By the half turn the links of 1 to 2 and 3 to 4 match, as do those of
2 to 3 and 4 to 1; the two kinds are not equal (section Wiring). No link is lengthened to
match another. Complementary nodes never run at neighbouring heights where they run side
by side.

Two blends stand over each upper core and two under each lower core, the upper row upside
down so that each row meets the tiles' vdd rail: over stage 1 its joined blend J1 and
the interpolating blend of stages 4 and 1, I3; over stage 2 J2 and I0 (stages 1 and 2);
under stage 3 J3 and I1; under stage 4 J4 and I2. Each interpolating blend stands over
or under the later of its two stages, whose core the node of the earlier stage reaches
by its link. Every node therefore has three fourth-metal drops, two from its own output
track and one from its link, or, for the nodes that change rows, one drop less and the
vertical of its link running on to the third pin. A joined blend's second input is tied
to its first at the blend. A dummy has the blend's outline and its inputs stand where the
blend's do, so the drops are the same at a whole blend and at a dummy. The upper row of
blends stands half a drop pitch right of the middle and the lower row half a pitch left,
so that the pins over a tile and under the tile below it stand a pitch apart and the
verticals between the rows pass the lower blends' drops. The far vss rail of each blend row
runs to the left end.

The bias branch and the enable inverter sit at the left end of the upper row with the
pass gate and the cut devices, drawn on the tiles' row and channels so that vn, vbp, en,
enb and the rails run straight into tile 1. The port vctrl has a track of its own in the
bias block, at the height of the tiles' sn track, and reaches the tiles only through the
pass gate. Under the bias block, third-metal straps join the lower row's vdd, vn and vbp,
and the far rails of both blend rows, to the bias block's tracks. The stages other than
the first tie en to vdd with a third-metal vertical over their starving devices, where no
link runs, and enb to vss inside their channel.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) of ``.ci/run``
on a clean clone at commit f18766c, on the ring extracted with wire and contact resistance,
gave these figures. The one ``vco`` deck runs
one transient at a 25 ps step limit:

- vdd ramps with en high while switches of the bench hold the ring in the stuck state
  (section Start-up); en falls for 3 ns and the switches open, and from 3.5 ns to 6.5 ns
  after en rises the deck reads ``restart_ghz`` over whole periods at vctrl = 1.0 V;
- vctrl_hi for 2.8 ns and vctrl_lo for 7.5 ns give ``fmax_ghz`` and ``fmin_ghz`` over
  whole periods once the bias branch has settled; each window holds a whole period down
  to 0.75 GHz and 0.25 GHz, and the restart window down to 0.5 GHz;
- a ramp of vctrl from 0.68 V to 1.12 V at 25 mV/ns, over the range where 1 GHz falls at
  the corners, is read period by period: each whole period gives a frequency, the mean vdd
  current over it and the vctrl at its middle. ``kvco_spread`` is the largest over the
  smallest slope between neighbouring points (vctrl_lo, the ramp's periods and vctrl_hi)
  whose mean frequency lies from 0.9 GHz to 1.1 GHz, and ``ring_idd_ma`` the current
  interpolated in frequency to 1.0 GHz between the two points around it;
- en falls again, and ``hold_swing_v`` is the larger swing of ck0 and ck4 over 1.5 ns at
  vctrl_hi, from 3 ns after en falls, and then over 1.5 ns at vctrl_lo; it is printed
  only if the ring ran before en fell.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz), at most 0.9
     - fmax (GHz), at least 1.1
     - kvco_spread, stretch, at most 1.5
     - restart (GHz), at least 0.5
     - hold (mV), at most 50
     - ring_idd_ma (mA), at most 1.0
   * - tt
     - 0.467
     - 1.426
     - 1.30
     - 1.298
     - 0.05
     - 1.429
   * - tt_cold
     - 0.487
     - 1.429
     - 1.31
     - 1.295
     - 0.04
     - 1.416
   * - tt_hot
     - 0.427
     - 1.416
     - 1.31
     - 1.300
     - 0.1
     - 1.472
   * - ss_cold
     - 0.426
     - 1.253
     - 3.31
     - 1.073
     - 0.06
     - 1.393
   * - ss_hot
     - 0.375
     - 1.245
     - 3.17
     - 1.119
     - 0.05
     - 1.436
   * - ff_cold
     - 0.554
     - 1.594
     - 1.07
     - 1.484
     - 0.06
     - 1.456
   * - ff_hot
     - 0.485
     - 1.572
     - 1.06
     - 1.471
     - 34.2
     - 1.522
   * - sf_cold
     - 0.484
     - 1.374
     - 1.41
     - 1.295
     - 0.1
     - 1.408
   * - sf_hot
     - 0.434
     - 1.401
     - 1.33
     - 1.325
     - 0.08
     - 1.468
   * - fs_cold
     - 0.480
     - 1.452
     - 1.25
     - 1.203
     - 0.01
     - 1.421
   * - fs_hot
     - 0.414
     - 1.405
     - 1.42
     - 1.233
     - 0.5
     - 1.479

fmax is lowest at ss_hot, 1.245 GHz, 13% above the limit and 8% above the 1.15 GHz that
was aimed at, against 1.237 GHz with a whole blend at every position: the dummies and the
heavier output loads left it within 1%. The deck reads fmax about 1.2% low at ss_hot
against the same extraction at a 5 ps step limit held longer at vctrl_hi (runs of this
work): about 0.8% from its 25 ps step limit and 0.4% because the ring is still settling
from the step of vctrl. The error makes the row harder to meet, not easier. fmin is highest at ff_cold, 0.554 GHz. restart reads
lowest at ss_cold, 1.073 GHz, a mean over whole periods from 3.5 ns after en rises, while
the ring is still coming up to speed (section Start-up). hold is 34 mV at worst (ff_hot,
at vctrl_hi), against 2.0 mV before, and under 0.5 mV at the other corners. The 34 mV is
not an oscillation but stage 1 settling against its switches after en falls (section
Start-up). ring_supply reads 1.393 mA (ss_cold) to 1.522 mA (ff_hot), 21 to 23% less than
the 1.759 mA to 1.966 mA with eight whole blends, and is still missed at every corner
(section Ring supply). The stretch row kvco_linearity is missed at ss_cold (3.31) and
ss_hot (3.17), where the band from 0.9 GHz to 1.1 GHz reaches the flat top of the tuning
curve, and met elsewhere (1.42 at most). The deck takes the slope between neighbouring
periods whose mean frequency lies in the band, and also the slope at each edge of the
band, interpolated in frequency between the slopes on either side of it. Without the
edges, the reading stopped up to one period inside the band and moved by up to 20% as the
ring's phase at the start of the ramp placed the periods against the edges: the same
extracted ring at ss_hot read 2.47 with the ramp started 0.8 ns after vctrl's jump and
2.97 with 5 ns, and reads 3.17 and 3.15 with the edges (runs of this work on the decks of
the sign-off run). Fixed points of the sizing deck's kind on the same extraction, 10 mV
apart, gave Kvco of 2.70 GHz/V at 0.9 GHz and 0.92 GHz/V at 1.1 GHz, a spread of 2.94. The
ramp reads about 7% higher, because the bias follows the moving vctrl with a lag that
grows from 14 mV at 0.93 GHz to 32 mV at 1.10 GHz at ss_hot, and only a slower ramp would
read closer. ``tests/test_benches.py`` holds both cases on an ideal ring whose curve
flattens as this one does: without a lag the deck reads its spread within 0.1%, and behind
a lag of 1.2 ns it reads 4% high, a listed miss. The deck is checked on an ideal ring
against hand calculations in ``tests/test_benches.py``, including the runs that must print
nothing: a stalled ring, a ring that was never stuck, a ring that runs with en low at
vctrl_hi only or at vctrl_lo only, and a ring with no period on the ramp, which must give no
current at 1 GHz.

Bench time
----------

The vco deck took 56 s and 54 s of user CPU time in ngspice at ss_hot, in two runs of the
deck of a ``signoff sim signoff/pd.toml vco --corner ss_hot`` run of this work, each on one
core while a study used two others, against the plan's 80 s. With a whole blend at every
position it took 70 s and 84 s; the machine is a virtual one, and two runs of one deck
differed by as much before. The extraction keeps 4,419 resistors for 426 devices, against
4,513 for 446 with eight whole blends. Each timestep costs the same whether the ring moves or
not, and at a 25 ps step limit ngspice rarely takes a shorter step, so the time follows
the length of the transient, 46 ns. In runs of this work on the extracted ring at
vctrl = 0.9 V and ss_hot, 20 ns of transient took 112 s at a 5 ps limit, 54 s at 10 ps,
32 s at 20 ps and 27 s at 25 ps, four runs at a time, and read 0.9987, 0.9983, 0.9963 and
0.9949 GHz. The three
benches that this deck replaces took 280 s, 83 s and 88 s, and the spec check of the
sign-off run fell from 751 s to 130 s on eight cores. ``.ci/run`` on a clean clone with an
empty HOME took 222 s on eight cores at commit f18766c and 449 s pinned to two cores with
taskset at commit 289b001, against 217 s and 562 s with eight whole blends (db08e06), and
844 s (20eaf64) and 3010 s (a4a18a3) before the vco deck was one.

Crossings
---------

``python3 studies/crossings/run.py`` runs the vco deck on the extracted ring at corners
that are not sign-off corners and stay out of ``signoff/pd.toml``: ss_cold once more at
1.62 V, 10% under the specification's 1.8 V; ff at 100 C and 1.62 V; and the extraction's
wiring against the transistors. For the wiring, ``studies/crossings/pd_crossings.toml``
sets signoff's ``res`` and ``cap`` keys high at ss_hot and low at ff_cold, but those keys
select the kit's resistor and capacitor models and leave the extracted wiring as it is:
the netlists of ``ss_hot_rc_high`` and ss_hot hold the same resistor and capacitor values,
and their figures agree within 0.2%. The study therefore also runs the deck on copies of
the extraction with every resistor and capacitor scaled by the kit's shifts: the diffusion
contacts, the extraction's largest resistances, go from 182 ohm to 296 ohm or 70 ohm
(R x 1.63 or 0.38), and the field-oxide capacitance by 19% (C x 1.19 or 0.81). Metal
resistance moves only 15% in the kit, so the resistor factors overstate it. With both
factors at 1, that path of the study read the sign-off figures at ss_hot within 0.05%
(fmax 1.2371 GHz against 1.2367 GHz; one run of this work). The results, from
``studies/crossings/results.md``:

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - restart (GHz)
     - hold (mV)
     - ring_idd_ma (mA)
     - kvco_spread
   * - tt, 1.8 V, 27 C
     - 0.467
     - 1.426
     - 1.298
     - 0.05
     - 1.429
     - 1.12
   * - ss, 1.62 V, 0 C
     - 0.333
     - 1.023, missed
     - no value
     - 0.10
     - 1.325
     - no value
   * - ff, 1.62 V, 100 C
     - 0.398
     - 1.378
     - 1.286
     - 0.24
     - 1.335
     - 1.47
   * - ss_hot, res and cap keys high
     - 0.375
     - 1.245
     - 1.119
     - 0.05
     - 1.436
     - 2.49
   * - ff_cold, res and cap keys low
     - 0.554
     - 1.594
     - 1.484
     - 0.06
     - 1.456
     - 1.05
   * - ss_hot, R x 1.63, C x 1.19
     - 0.338
     - 1.076, missed
     - 0.954
     - 0.16
     - 1.558
     - 7.90
   * - ff_cold, R x 0.38, C x 0.81
     - 0.628
     - 1.907
     - 1.754
     - 0.04
     - 1.360
     - 1.14

The ring misses vco_high at two crossings. At ss_cold and 1.62 V it tops out at
1.023 GHz; it also gives no restart figure, because the ring makes its first edge late
after en rises (4.7 ns on the ring with eight whole blends, in a run of the same deck with
its edges printed) and its read window, 3.5 ns to 6.5 ns after en rises, holds no whole
period; the ring did restart. With the wiring's resistance 1.63 times and its capacitance
1.19 times the extraction's at ss_hot, fmax falls 13.6% to 1.076 GHz. Both misses need a
faster ring at the slow corners, which would draw more than the 1.39 mA to 1.52 mA that
already miss ring_supply, so the ring is not mended for them here; they stand in the reason
of ``release1:study:crossings_pd``. vco_low and hold are met at every crossing, and restart
wherever it reads. ring_supply is missed at every crossing, as at the sign-off corners, and
the stretch row kvco_linearity at ss_hot and at ss_hot with the scaled wiring. The ring with
eight whole blends missed the same two rows, at 1.013 GHz and 1.068 GHz. The delay line
and the macro have not been run at the crossings. The table is from
``studies/crossings/results.md``, written by ``python3 studies/crossings/run.py`` on the
ring with its blend dummies.

Wiring
------

The wiring of each ring node is the sum of the parasitic capacitors on it in the extracted
netlist, to vss and to other nets. ``python3 studies/wiring/run.py`` extracts the ring as
the sign-off does and prints it:

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
   * - p0
     - 22.06
   * - p1
     - 20.79
   * - p2
     - 21.88
   * - p3
     - 20.39
   * - p4
     - 22.78
   * - p5
     - 21.50
   * - p6
     - 22.21
   * - p7
     - 21.52

The nodes carry 20.4 fF to 22.8 fF, against 20.8 fF to 22.8 fF with a whole blend at
every position: a dummy puts the same inputs on a node, and only the wiring of the unused
outputs has gone. The sum over all capacitors of the ring is 460.3 fF, against 485.5 fF
with eight whole blends, 504.1 fF with the pass gate and cut devices and the earlier
enable switches, 481.0 fF before the pass gate and the cut devices were added, 484.7 fF
with the blend inputs in the order a an b bn, and 702 fF for the ring before the stage
tile. The smaller switches took 0.9 fF to 1.9 fF off each node. Both figures miss what was asked of this
layout: 10 fF or less on every ring node, the plan's limit, and 351 fF or less for the
ring. The wiring limit is therefore not met, and the analysis below shows that this
structure cannot meet it.

Each node's wiring adds up from four parts, read from extractions of this work:

- its own stage's output. Extracted alone, the tile puts 8.0 fF on op and 7.8 fF on on
  (8.8 fF and 9.3 fF with the earlier enable switches): the drain columns of the
  inverter, latch and switch strips, each running through the core row beside source
  columns, and the output's own track. Scaled to 0.65 of the earlier widths the tile
  still put 7.6 fF on op (``studies/scale/results.md``);
- the next stage's input column, 1.8 fF to 2.0 fF;
- the four blend half inputs it drives, 0.5 fF each inside the blend cell;
- the link over one other tile and three fourth-metal drops of about 10 um to the blend
  rows over and under the tiles, which past the starving rows add about 10 fF more.

The first three parts alone come to about 12 fF at these sizes, and at 0.65 of the earlier widths the
tile's output and the blend inputs still make about 10 fF before the next stage's input. A
link cannot be shorter than one tile width in a row of four tiles with links equal by
symmetry, and a drop cannot be shorter than the starving row and channel it crosses, so
10 fF a node would need a tile with its starving devices beside the core rather than over
and under it and blends on the node's own tracks, which is a different tile and ring plan.
The largest single coupling is between a node and its complement (3.4 fF for p0 and p4).
In extractions of this work at half of these widths, the new order of the blend inputs
took it from 5.7 fF to 2.9 fF.

Ring supply
-----------

The project's row ``ring_supply`` holds the ring at 1.0 mA at its 1 GHz point, the budget of
the ring core with its blends and bias. The sign-off run gives 1.393 mA to 1.522 mA, so the
row stays on ``signoff/pending`` and is marked out of reach in ``signoff/pd.toml`` with
five attempts (``studies/ring_supply/``). The fifth is this ring: three whole blends and
five dummies in place of eight whole blends took 21% to 23% off the 1.759 mA to 1.966 mA
of the fourth, with each output now loaded by 9.6 fF in place of 6.4 fF. The plan
projected about 1.54 mA at ff_hot for it.

The schematic study ``studies/sizing/run.py`` splits the current between the ring core
and the blends, which it feeds from a supply of their own. With 22 fF on every node in
place of the wiring (``studies/sizing/results_22fF.md``), the three whole blends draw
0.221 mA to 0.275 mA at 1 GHz over six corners and the rest of the ring 0.985 mA to
1.074 mA. By hand the six outputs, each charging its 9.6 fF, its own drains and its share
of the latch, draw 0.136 mA at 1.8 V and 1 GHz, against 0.232 mA on the schematic at tt.
The rest is contention: the halves of an interpolator fight for T/8 on every edge, and the
slow ring edges keep both devices of a half inverter on while they pass its threshold
(``studies/ring_supply/attempt_5.md``). ``tests/test_studies.py`` keeps the hand figure as
a listed miss.

Most of the current is now the core, which drives about 22 fF of wiring on every node.
Scaling the core down cuts it slowly and fmax fast: on the extraction of the ring with
eight whole blends (``python3 studies/scale/run.py 0.65 0.8 1.0``,
``studies/scale/results.md``) 0.8 of the widths lowered the current at ff_hot by 7% and
0.65 by 12%, while fmax at ss_cold fell by 9% and 17%, below the 1.1 GHz row at both
factors, because the wiring and the blend inputs do not scale with the core. The next
tile, with its starving devices beside the core and about 12 fF a node, is drawn to cut
the wiring itself.

High time of the blend outputs
------------------------------

The sizing study also reads how long b0 and ck0 stay above vdd/2 in a period at the 1 GHz
point. With the signed-off sizes, the blend dummies and 22 fF on every node
(``studies/sizing/results_22fF.md``) that time departs from half a period by -0.25 T/8
(sf_cold) to +0.19 T/8 (fs_hot), and ck0 follows b0 within 0.04 T/8, so the departure is
common to both kinds of blend output: it comes from where the ring nodes cross the blends'
threshold, not from the interpolation. A width of A taken from a rising edge of one blend
output and a falling edge of another would move by as much, about 30 ps at 1 GHz, so the
detector takes A from two rising edges, of b3 and of b4 (section Phase spacing). This is
recorded for the detector's gates (``release1:cell:pd_logic``).

Phase spacing
-------------

``delay-window phases pd --corners tt,ss_hot,ff_cold,sf_cold,fs_hot`` runs the extracted
ring (from ``signoff extract``) with 9.6 fF on each output. At each corner it searches the
vctrl at which the ring runs at 1 GHz, in short runs from vctrl_lo and vctrl_hi, and then
reads one run there after the ring has settled: the spacing of each ring node to the next,
in units of T/8, and the edges of the outputs after a rising edge of node 0, each at
vdd/2. ``tests/test_phases.py`` checks the search and every edge on an ideal ring with
known delays. The run of the ring with its three blends and five dummies gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl at 1 GHz (V)
     - ring nodes, worst spacing error (% of T/8)
     - b3 rise (ps)
     - b0 fall (ps)
     - b4 rise (ps)
     - b7 fall (ps)
     - ck4 rise (ps)
   * - tt
     - 0.816
     - +2.78
     - 68.4
     - 188.0
     - 194.2
     - 64.1
     - 122.8
   * - ss_hot
     - 0.856
     - +1.87
     - 68.6
     - 222.0
     - 194.7
     - 96.8
     - 121.4
   * - ff_cold
     - 0.769
     - +3.36
     - 69.8
     - 167.7
     - 195.6
     - 44.0
     - 124.3
   * - sf_cold
     - 0.784
     - +1.39
     - 72.5
     - 161.3
     - 197.2
     - 37.2
     - 126.9
   * - fs_hot
     - 0.840
     - +3.76
     - 60.6
     - 221.3
     - 187.8
     - 97.1
     - 116.0

Every output lags its nodes by one blend delay, about 120 ps on the extraction with 9.6 fF
on each output: ck4 rises 116 ps to 127 ps after node 0, and b3 and b4, whose nodes cross
T/16 before and after node 0, 61 ps to 73 ps and 188 ps to 197 ps after it. A taken from
the rise of b3 to the rise of b4 is 124.7 ps to 127.2 ps wide, so T0/2 lies from 62.4 ps to
63.6 ps, within the plan's 42 ps to 66 ps at these five corners, and the centre of A lies
7.9 ps to 10.3 ps after the rise of ck4. A taken from the rise of b3 to the fall of b0
would be 89 ps to 161 ps wide (T0/2 up to 80 ps at fs_hot), because the fall of b0 carries
the blend's rise and fall skew, and b7 falls from 35 ps before to 37 ps after the rise of
b3, so it cannot stand in for an inverted b4. The detector's A is therefore started and
ended on rising edges of b3 and b4 (``release1:cell:pd_logic``).

The spacing error of the ring nodes is up to 3.8% of T/8 at 1 GHz (4.7 ps, fs_hot),
against 2.6% at vctrl = 1.0 V with a whole blend at every position, which read 1.1 GHz to
1.5 GHz. At tt, ff_cold and fs_hot the largest errors fall on either side of p6, which comes
2.8% to 3.8% of T/8 late after p5 and leaves p7 2.2% to 3.0% early after it, so the nodes
do not load alike on the extraction although each carries the same gates: the node wiring
differs by up to 2.4 fF (section Wiring). The
spacing enters A only through the nodes around node 0, and the width of A above already
holds it. The spacing of the other blend outputs is no longer measured, because only b0,
b3, b4, b7, ck0 and ck4 remain.

Start-up
--------

A chip must hold en low until vdd has settled and then raise it. With en tied to vdd,
the ring has a second, static, equilibrium: both outputs of stages 1 and 3 low and both
outputs of stages 2 and 4 high. Each main inverter is then satisfied, and only the
weak latches oppose the state. The start-up study ``python3 studies/startup/run.py tt
ss_hot ff_cold`` on the schematic ring showed that:

- a vdd ramp of 1 ns or 50 ns with en tied high started the ring at vctrl = 0.3 V,
  0.9 V and 1.5 V at all three corners;
- the static state is a true equilibrium at vctrl = 0.9 V and 1.5 V, where kicks that
  moved p0 - p4 by 0.05 V to 0.13 V died out, and it was left within a few ns at
  vctrl = 0.3 V;
- a low pulse of 3 ns on en restarted the ring from the static state in every case.

The vco deck repeats the last case on the extracted ring at every corner with
vctrl = 1.0 V. Switches on the ring nodes hold the stuck state from the start until en
first falls, so the pulse starts from it at every corner: without them, a CI run of a
ring with the latch in one strip found the ring leaving the state by itself at ss_cold,
where another run of the same netlist had stayed in it, so the state is marginal there and
its outcome was left to numerical noise. The switches belong to the bench only. The row
``restart`` (at least 0.5 GHz) is met with 1.057 GHz at worst (ss_cold; section Figures).
The deck prints ``restart_ghz`` only for a run whose outputs did not move before the pulse.

en low cuts the starving bias (section Circuit), so the ring stands still at every vctrl:
the row ``hold`` reads the swing of ck0 and ck4 with en low at vctrl_hi and at vctrl_lo,
34 mV at worst (ff_hot) and under 0.5 mV at the other corners. The 34 mV is a slow settling,
not an oscillation. A run of the same deck at ff_hot with the nodes printed every 0.25 ns
(one run of this work) showed that p0, held high by its 0.84 um switch, fell from 1.77 V
to 1.15 V over the 4 ns after en fell, and p4 rose from 0 V to 0.39 V, as stage 1's own
inverters reached them through the stage's floating rails (the bridge described below),
and ck0 followed from 0 V to 47 mV. Seven more runs at ff_hot, with en falling at other
phases of the ring (the end of the ramp moved by 3 mV steps), left p0 at 1.22 V to 1.47 V,
p4 at 0.20 V to 0.33 V and the hold swing at 12 mV or less. With a whole blend at every
position the same row read 2.0 mV, so where stage 1 comes to rest depends on the state
in which en finds the ring. The switches are the kit's smallest, and the next tile may
need them larger if a later load moves p0 nearer the blends' threshold. On the schematic at the signed-off sizes, in runs of this work
with en low for 35 ns after the supply ramp (decks not kept), the swing stayed under
3.4 mV at vctrl = 0.3 V and 1.5 V at tt, ss_cold, ff_hot, ff_cold, sf_cold and fs_hot, and
at 1.5 V at ss_hot. The ring rested with p0 at 1.18 V to 1.36 V, p1 to p3 at 1.10 V to
1.33 V, held by their own charge, and p4 to p7 near vss. Before the cut, en low held the
ring only at vctrl_lo. A cut of vbp alone, with the NMOS starving devices
left on vctrl, did not hold it: at 1.5 V stage 1's NMOS pulled p0 down to 0.45 V against
the PMOS switch, and at ff_hot the outputs swung by 0.98 V.

With en low the ring still draws current from vdd. On the schematic at vctrl = 1.5 V,
with en low from the supply ramp (runs of this work, decks not kept), the mean vdd
current was 0.26 mA at ss_cold, 0.35 mA at tt, 0.32 mA at sf_cold, 0.40 mA at fs_hot,
0.46 mA at ff_cold and 0.57 mA at ff_hot. It flows through stage 1 itself, the one stage
whose input asks for the other state: the switch on p0 feeds the stage's unbiased rail sp
through the latch PMOS whose gate is p4, and the inverter PMOS whose gate is p7, low in
the held state, passes it on to p4 and the other switch; on the NMOS side, the inverter
NMOS whose gate is p3 and the latch NMOS whose gate is p0 bridge p0 and p4 the same way
through sn. The switches set the current: with the earlier switches of 2.0 um and 4.0 um
the ring drew 0.44 mA at ss_cold, 0.56 mA at tt and 0.75 mA at ff_hot. Switching the other
stages' spare switches as well, so that every node sits at a rail, drew more (0.60 mA at tt
with the earlier switches), because p3 at vdd turns stage 1's NMOS bridge on harder. No row
bounds this current.

When en rises, the bias branch must bring vbp down from vdd before the stages can pull a
node up. At vctrl = 1.0 V the ring makes its first edge up to about 3 ns after en rises
(ss_cold, 3.1 ns) and runs at speed a nanosecond later. At vctrl_lo, where the bias
branch carries only its floor current, vbp takes longer still, so the vco deck reads fmin
before en falls for the hold and not after. A loop that raises en should allow for this
delay; no row bounds it.
