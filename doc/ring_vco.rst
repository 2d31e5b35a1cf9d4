Ring VCO
========

``ring_vco`` is the four-stage pseudo-differential ring of the PD/VCO macro. It holds four
instances of the stage tile ``vco_stage`` (``doc/vco_stage.rst``), the bias branch, the
enable inverter and eight instances of the blend cell ``blend`` (``doc/blend.rst``). The
fourth stage feeds the first with its outputs crossed, so the ring gives eight phases
spaced by T/8 on its nodes p0 to p7. Every node drives the next stage, its own stage's
latch, the half inputs of two interpolating blends and one joined blend, which are the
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
   * - ck0 to ck7
     - output
     - ck(j) is node p(j) inverted by a joined blend, so ck(j+1) lags ck(j) by T/8 and
       ck4 is the complement of ck0
   * - b0 to b7
     - output
     - b(j) is the blend of nodes p(j) and p(j+1), inverted, so it lies halfway between
       ck(j) and ck(j+1)

The ring nodes ``p0`` to ``p7`` are labelled in the layout, and benches probe them as
``v(xdut.p0)``. In the macro every output drives two AO22 inputs, so every bench loads
each output with 6.4 fF (``studies/load/ao22_input.sp``).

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
on an and bn, so it gives b(j) and b(j+4).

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

The four tiles sit in one row in the order 1 4 2 3, with tiles 4 and 3 mirrored, so each
tile's core lies at the end of the tile that faces the core of the next stage but one.
Every link then runs from the outputs of one stage to the inputs of the next across two
tile widths, and by the mirror symmetry of the row the links of stages 1 to 2 and 3 to 4
match, as do those of 2 to 3 and 4 to 1; all four have the length of two tile widths
within the width of a stage's inverter strip. The crossed feedback needs no crossing of
wires, because each link is one third-metal track at its own height over the tiles and
reaches its stage's outputs and the next stage's inputs through first-metal columns.
Complementary nodes run at neighbouring heights only where the links of stages 1 and 2
leave their tile's output tracks.

The joined blends sit in a row over the tiles and the interpolating blends in a row under
them, both upside down so that each row meets the tiles' rail of its own supply. Every
node therefore has one fourth-metal drop up, to its joined blend, and two down, to the two
interpolating blends it feeds; a joined blend's second input is tied to its first at the
blend. A blend's inputs stand in the order a b an bn, so no drop runs beside the drop of
its complement. The two interpolating blends at the middle of the row take their inputs from
either side of the middle, and the upper row stands one drop pitch apart at the middle,
so that each drop of one row falls midway between two of the other's. The bias branch and
the enable inverter sit at the left end with the pass gate and the cut devices, drawn on
the tiles' rows and channels so that vn, vbp, en, enb and the rails run straight into
tile 1. The port vctrl has a track of its own in the bias block, at the height of the
tiles' sn track, and reaches the tiles only through the pass gate.

The cell is 76.4 um by 28.9 um, 2204 um2 in the area figure of the sign-off run, against
2216 um2 before the pass gate, the cut devices and the smaller enable switches, and
3544 um2 for the ring before the stage tile.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the ring
extracted with wire and contact resistance gave these figures. The one ``vco`` deck runs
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
  vctrl_hi, from 1.5 ns after en falls, and then over 1.5 ns at vctrl_lo; it is printed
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
     - 0.462
     - 1.415
     - 1.14
     - 1.286
     - 0.2
     - 1.824
   * - tt_cold
     - 0.479
     - 1.418
     - 1.08
     - 1.283
     - 0.04
     - 1.805
   * - tt_hot
     - 0.420
     - 1.406
     - 1.27
     - 1.290
     - 1.1
     - 1.884
   * - ss_cold
     - 0.420
     - 1.243
     - 2.77
     - 1.057
     - 0.03
     - 1.759
   * - ss_hot
     - 0.371
     - 1.237
     - 2.93
     - 1.102
     - 0.1
     - 1.823
   * - ff_cold
     - 0.545
     - 1.580
     - 1.02
     - 1.469
     - 1.8
     - 1.860
   * - ff_hot
     - 0.479
     - 1.559
     - 1.02
     - 1.460
     - 2.0
     - 1.966
   * - sf_cold
     - 0.475
     - 1.362
     - 1.17
     - 1.283
     - 0.01
     - 1.787
   * - sf_hot
     - 0.426
     - 1.390
     - 1.11
     - 1.314
     - 0.4
     - 1.876
   * - fs_cold
     - 0.474
     - 1.442
     - 1.19
     - 1.193
     - 0.1
     - 1.805
   * - fs_hot
     - 0.408
     - 1.396
     - 1.24
     - 1.224
     - 0.5
     - 1.881

fmax is lowest at ss_hot, 1.237 GHz, 12% above the limit and 7.5% above the 1.15 GHz that
was aimed at. It was 1.191 GHz before en cut the bias. The bias cut cost about 1%: the deck
of that release on the ring with a first, narrower pass gate read 1.184 GHz at ss_hot (one
run of this work), and a 25 ps step limit reads 0.35% lower than the 10 ps of that deck.
The smaller enable switches then gained 5% (``doc/vco_stage.rst``). fmin is highest at
ff_cold, 0.545 GHz, and lowest at ss_hot, 0.371 GHz. hold is 2.0 mV at worst (ff_hot), at
vctrl_hi or vctrl_lo. restart reads lowest at ss_cold, 1.057 GHz, a mean over whole
periods from 3.5 ns after en rises, while the ring is still coming up to speed (section
Start-up). The stretch row kvco_linearity is missed at ss_hot (2.93) and ss_cold (2.77),
where the band from 0.9 GHz to 1.1 GHz reaches the flat top of the tuning curve, and met
elsewhere (1.27 at most). The figure moves by up to 20% between runs of this work, as a
period whose mean lies just inside or just outside the band adds or drops a slope: on the
ring before the smaller switches, fs_hot read 1.79 and 1.47 in two decks that differed
only in the length of the restart window. ring_supply is missed at every corner (section
Ring supply). The deck is checked on an ideal ring against hand calculations in
``tests/test_benches.py``, including the runs that must print nothing: a stalled ring, a
ring that was never stuck, a ring that runs with en low at vctrl_hi only or at vctrl_lo
only, and a ring with no period on the ramp, which must give no current at 1 GHz.

Bench time
----------

The vco deck took 70 s and 84 s of user CPU time in ngspice at ss_hot, in two runs alone
on an otherwise idle machine of the deck of a ``signoff sim signoff/pd.toml vco --corner
ss_hot`` run of this work, against the plan's 90 s; the machine is a virtual one, and two
runs of one deck differed by as much before (71 s and 79 s on the ring with the earlier
enable switches). The extraction keeps
4,513 resistors for 446 devices. Each timestep costs the same whether the ring moves or
not, and at a 25 ps step limit ngspice rarely takes a shorter step, so the time follows
the length of the transient, 46 ns. In runs of this work on the extracted ring at
vctrl = 0.9 V and ss_hot, 20 ns of transient took 112 s at a 5 ps limit, 54 s at 10 ps,
32 s at 20 ps and 27 s at 25 ps, four runs at a time, and read 0.9987, 0.9983, 0.9963 and
0.9949 GHz. The three
benches that this deck replaces took 280 s, 83 s and 88 s, and the spec check of the
sign-off run fell from 751 s to 130 s on eight cores. ``.ci/run`` on a clean clone with an
empty HOME, at commit db08e06, took 217 s on eight cores and 562 s pinned to two cores
with taskset, against 844 s (20eaf64) and 3010 s (a4a18a3) before the vco deck was one.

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
     - 0.462
     - 1.415
     - 1.286
     - 0.18
     - 1.824
     - 1.15
   * - ss, 1.62 V, 0 C
     - 0.329
     - 1.013, missed
     - no value
     - 0.10
     - 1.650
     - no value
   * - ff, 1.62 V, 100 C
     - 0.391
     - 1.367
     - 1.275
     - 0.43
     - 1.705
     - 1.59
   * - ss_hot, res and cap keys high
     - 0.371
     - 1.237
     - 1.102
     - 0.10
     - 1.822
     - 2.95
   * - ff_cold, res and cap keys low
     - 0.545
     - 1.580
     - 1.469
     - 1.8
     - 1.861
     - 1.02
   * - ss_hot, R x 1.63, C x 1.19
     - 0.335
     - 1.068, missed
     - 0.945
     - 0.60
     - 1.960
     - 7.59
   * - ff_cold, R x 0.38, C x 0.81
     - 0.619
     - 1.895
     - 1.742
     - 0.21
     - 1.756
     - 1.10

The ring misses vco_high at two crossings. At ss_cold and 1.62 V it tops out at
1.013 GHz; it also gives no restart figure, because the ring made its first edge 4.7 ns
after en rose (a run of the same deck with its edges printed) and its read window, 3.5 ns
to 6.5 ns after en rises, held no whole period; the ring did restart. With the wiring's
resistance 1.63 times and its capacitance 1.19 times the extraction's at ss_hot, fmax
falls 13.6% to 1.068 GHz. Both misses need a faster ring at the slow corners, which would
draw more than the 1.76 mA to 1.97 mA that already miss ring_supply, so the ring is not
mended for them here; they stand in the reason of ``release1:study:crossings_pd``. vco_low
and hold are met at every crossing, and restart wherever it reads. ring_supply is missed
at every crossing, as at the sign-off corners, and the stretch row kvco_linearity at
ss_hot, at ss_hot with the scaled wiring and at ff, 1.62 V, 100 C. The delay line and the
macro have not been run at the crossings.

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
     - 22.07
   * - p1
     - 21.10
   * - p2
     - 22.24
   * - p3
     - 20.76
   * - p4
     - 22.78
   * - p5
     - 21.86
   * - p6
     - 22.68
   * - p7
     - 21.86

The sum over all capacitors of the ring is 485.5 fF, the ``ring_vco.wiring_fF`` figure of
the sign-off run, against 504.1 fF with the pass gate and cut devices and the earlier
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
the ring core with its blends and bias. The sign-off run gives 1.759 mA to 1.966 mA (3%
less than with the earlier enable switches), so the row stays on ``signoff/pending`` and
is marked out of reach in ``signoff/pd.toml`` with four attempts
(``studies/ring_supply/``).

The schematic study ``studies/sizing/run.py`` splits the current between the ring core
and the blends. With 8 fF of wiring on every node (``studies/sizing/results.md``), the
eight blend cells alone draw 0.46 mA to 0.64 mA at 1 GHz: each of the sixteen outputs
charges its 6.4 fF load and its own drains every period, and the two half inverters of an
interpolator fight while their inputs differ. With the plan's 10 fF on every node
(``studies/sizing/results_10fF.md``), half of the signed-off core with the signed-off
blends draws 1.221 mA at ff_hot, 0.593 mA of it in the blends. The only set found under
1.0 mA there has blends with 0.42 um PMOS halves, whose outputs are then high for up to
0.85 T/8 less than half a period, and an fmin above vco_low's 0.9 GHz at ff_cold.

On the extraction, scaling the core (``python3 studies/scale/run.py 0.65 0.8 1.0``,
``studies/scale/results.md``) lowers the current at ff_hot by 7% for 0.8 of the widths and
by 12% for 0.65, while fmax at ss_cold falls by 9% and 17%, below the 1.1 GHz row at both
factors: most of a node's load is its
wiring and the blend inputs, which do not scale with the core. The scale study ran on the
ring with the earlier enable switches. The smaller switches have since raised fmax by 5%,
to 7.5% above the 1.15 GHz aim, the room that the macro's own wiring and AO22 inputs will
take. By the study's ratios, 0.8 of the widths would now read about 1.13 GHz at ss_cold
and draw about 7% less, 1.83 mA at ff_hot, still far over the row; it was not run.

High time of the blend outputs
------------------------------

The sizing study also reads how long b0 and ck0 stay above vdd/2 in a period at the 1 GHz
point. With the signed-off sizes and 10 fF on every node that time departs from half a
period by -0.28 T/8 (sf_cold) to +0.15 T/8 (fs_hot), and ck0 follows b0 within 0.04 T/8,
so the departure is common to both kinds of blend output: it comes from where the ring
nodes cross the blends' threshold, not from the interpolation. A width of A taken from a
rising edge of one blend output and a falling edge of another would move by as much,
35 ps at 1 GHz, so the detector should take the end of A from the complementary output of
the same blend cell, whose edge crosses with the other in the latch: then A starts and
ends on edges of one direction. This is recorded for the
detector's gates (``release1:cell:pd_logic``).

Phase spacing
-------------

``delay-window phases pd --corners tt,ss_hot,ff_cold`` runs the extracted ring (from
``signoff extract``) at vctrl = 1.0 V with 6.4 fF on every output, and measures the next
rising edge of every ring node and every output after a reference edge late in the run.
The spacing of phase j to phase j+1 is given in units of T/8; for the b outputs it is the
spacing of b(j) to b(j+1). ``tests/test_phases.py`` checks the measurement against
hand-built edges with a known skew. The frequency it measures at tt, 1.310 GHz, lies 2.3%
above the vco deck's tuning curve at tt in the sign-off run of section Figures, which reads
1.280 GHz at 1.0 V by linear interpolation between 1.269 GHz at 0.985 V and 1.284 GHz at
1.005 V on its ramp. About 0.35% of that is the deck's 25 ps step limit against the
study's 5 ps. The rest is the ramp: the bias branch follows vctrl with a lag, so each point
of the ramp reads the frequency of a vctrl about 35 mV lower at tt, where the curve rises
by 0.76 GHz/V. The lag moves every point of the curve alike, so the slopes of
kvco_spread keep their values, and ring_idd_ma reads current and frequency on the same
periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at vctrl = 1.0 V (GHz)
     - ring nodes, worst spacing error (% of T/8)
     - ck outputs, worst (% of T/8)
     - b outputs, worst (% of T/8)
   * - tt
     - 1.310
     - +2.58
     - +3.84
     - +1.74
   * - ss_hot
     - 1.144
     - +2.40
     - +4.13
     - +1.57
   * - ff_cold
     - 1.483
     - +2.18
     - +3.13
     - +1.94

The spacing error of the ring nodes is up to 2.6% of T/8 (about 2.8 ps at 1.14 GHz), and
that of the b outputs, from which the detector takes A, up to 1.9% (about 2.4 ps at
1 GHz), against 3.1% and 2.1% with the earlier enable switches. With the blend inputs in the order a an b bn the ring gave 2.3% on the nodes,
2.2% on the ck outputs and 1.9% on the b outputs, at a 5% lower frequency at 1.0 V: a drop
now runs beside the drop of the next phase rather than of its complement, and an edge of
one phase couples into the next. The same command on a copy with the latch in one strip
as well gave 4.8%, 6.1% and 2.9%, which is one more reason why the latch stays in two
strips (``doc/vco_stage.rst``). The spacing must fit in the edge allowance of the
detector's joint budget, which the window and spo rows will measure: 1.9% of T/8 in T0 is
1.2 ps of T0/2, whose limit of 66 ps leaves 3.5 ps over the nominal 62.5 ps. The spacing
of b7 to b0, the pair around node 0, is within 0.6% at all three corners.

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
2.0 mV at worst (ff_hot). On the schematic at the signed-off sizes, in runs of this work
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
