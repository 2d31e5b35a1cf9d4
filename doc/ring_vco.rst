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
off and their floor legs on; with no PMOS current they can only pull their nodes low, and
the ring comes to rest with p0 to p3 high and p4 to p7 low, a state of the running ring.
The switches therefore only set the state and fight no biased stage, at any vctrl. The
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

The cell is 74.7 um by 29.7 um, 2216 um2 in the area figure of the sign-off run, against
3544 um2 for the ring before the stage tile.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the ring
extracted with wire and contact resistance gave these figures. The ``vco`` bench holds
vctrl_lo for 31 ns after en rises and then steps vctrl in one transient: 30 mV steps from
0.72 V to 1.26 V, where 1 GHz falls at the corners, and a last step of 4 ns at vctrl_hi.
ring_idd_ma is the mean vdd current of the ring over whole periods, interpolated to
1.0 GHz between the two steps around it. The ``restart`` bench holds the ring in the stuck
state described below and pulses en low for 3 ns; the ``hold`` bench holds en low at
vctrl_lo.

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
     - 0.433
     - 1.363
     - 1.22
     - 1.248
     - 0.4
     - 1.873
   * - tt_cold
     - 0.451
     - 1.363
     - 1.47
     - 1.244
     - 0.1
     - 1.853
   * - tt_hot
     - 0.395
     - 1.354
     - 1.21
     - 1.250
     - 9.3
     - 1.933
   * - ss_cold
     - 0.395
     - 1.191
     - 4.57
     - 1.072
     - 0.1
     - 1.823
   * - ss_hot
     - 0.346
     - 1.191
     - 3.40
     - 1.088
     - 8.6
     - 1.881
   * - ff_cold
     - 0.515
     - 1.525
     - 1.04
     - 1.419
     - 0.1
     - 1.906
   * - ff_hot
     - 0.450
     - 1.508
     - 1.06
     - 1.412
     - 7.2
     - 2.011
   * - sf_cold
     - 0.449
     - 1.309
     - 1.30
     - 1.235
     - 0.1
     - 1.838
   * - sf_hot
     - 0.401
     - 1.338
     - 1.58
     - 1.268
     - 7.6
     - 1.924
   * - fs_cold
     - 0.444
     - 1.388
     - 1.16
     - 1.208
     - 0.1
     - 1.859
   * - fs_hot
     - 0.383
     - 1.349
     - 1.20
     - 1.203
     - 13.4
     - 1.932

fmax is lowest at ss_hot, 1.191 GHz, 8% above the limit and 3.6% above the 1.15 GHz that
was aimed at (1.128 GHz at ss_cold before the blend inputs were reordered). fmin is highest
at ff_cold, 0.515 GHz, and lowest at ss_hot, 0.346 GHz, where the 31 ns hold at vctrl_lo
spans ten of its cycles. The stretch row kvco_linearity is missed at ss_cold (4.57),
ss_hot (3.40) and sf_hot (1.58), where the band from 0.9 GHz to 1.1 GHz reaches the top of
the tuning curve. ring_supply is missed at every corner (section Ring supply).
The benches are checked on an ideal ring against hand calculations in
``tests/test_benches.py``.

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
     - 23.29
   * - p1
     - 22.70
   * - p2
     - 23.19
   * - p3
     - 22.66
   * - p4
     - 24.36
   * - p5
     - 23.08
   * - p6
     - 24.31
   * - p7
     - 22.91

The sum over all capacitors of the ring is 481.0 fF, the ``ring_vco.wiring_fF`` figure of
the sign-off run, against 484.7 fF with the blend inputs in the order a an b bn, and
702 fF for the ring before the stage tile. Both figures miss what was asked of this
layout: 10 fF or less on every ring node, the plan's limit, and 351 fF or less for the
ring. The wiring limit is therefore not met, and the analysis below shows that this
structure cannot meet it.

Each node's wiring adds up from four parts, read from extractions of this work:

- its own stage's output. Extracted alone, the tile puts 8.8 fF on op and 9.3 fF
  on on: the drain columns of the inverter, latch and switch strips, each running through
  the core row beside source columns, and the output's own track. Scaled to 0.65 of these
  widths the tile still puts 7.6 fF on op (``studies/scale/results.md``);
- the next stage's input column, 1.8 fF to 2.0 fF;
- the four blend half inputs it drives, 0.5 fF each inside the blend cell;
- the link over one other tile and three fourth-metal drops of about 10 um to the blend
  rows over and under the tiles, which past the starving rows add about 10 fF more.

The first three parts alone come to about 13 fF at these sizes, and at 0.65 of them the
tile's output and the blend inputs still make about 10 fF before the next stage's input. A
link cannot be shorter than one tile width in a row of four tiles with links equal by
symmetry, and a drop cannot be shorter than the starving row and channel it crosses, so
10 fF a node would need a tile with its starving devices beside the core rather than over
and under it and blends on the node's own tracks, which is a different tile and ring plan.
The largest single coupling is between a node and its complement (3.5 fF for p0 and p4).
In extractions of this work at half of these widths, the new order of the blend inputs
took it from 5.7 fF to 2.9 fF.

Ring supply
-----------

The project's row ``ring_supply`` holds the ring at 1.0 mA at its 1 GHz point, the budget of
the ring core with its blends and bias. The sign-off run gives 1.823 mA to 2.011 mA, so
the row stays on ``signoff/pending`` and is marked out of reach in ``signoff/pd.toml`` with
four attempts (``studies/ring_supply/``).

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
wiring and the blend inputs, which do not scale with the core. The signed-off sizes keep
fmax 3.6% above the 1.15 GHz aim, the room that the macro's own wiring and AO22 inputs will
take.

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
hand-built edges with a known skew. The frequency it measures at tt, 1.249 GHz, agrees
within 0.5% with the tuning curve of the vco bench at tt in the sign-off run of section
Figures, 1.244 GHz at 1.0 V by linear interpolation between 1.238 GHz at 0.99 V and
1.257 GHz at 1.02 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at vctrl = 1.0 V (GHz)
     - ring nodes, worst spacing error (% of T/8)
     - ck outputs, worst (% of T/8)
     - b outputs, worst (% of T/8)
   * - tt
     - 1.249
     - +3.04
     - +3.84
     - +1.94
   * - ss_hot
     - 1.089
     - +2.96
     - -4.44
     - +2.09
   * - ff_cold
     - 1.418
     - +2.79
     - +3.25
     - +2.11

The spacing error of the ring nodes is up to 3.0% of T/8 (about 3.4 ps at 1.09 GHz), and
that of the b outputs, from which the detector takes A, up to 2.1% (about 2.6 ps at
1 GHz). With the blend inputs in the order a an b bn the ring gave 2.3% on the nodes,
2.2% on the ck outputs and 1.9% on the b outputs, at a 5% lower frequency at 1.0 V: a drop
now runs beside the drop of the next phase rather than of its complement, and an edge of
one phase couples into the next. The same command on a copy with the latch in one strip
as well gave 4.8%, 6.1% and 2.9%, which is one more reason why the latch stays in two
strips (``doc/vco_stage.rst``). The spacing must fit in the edge allowance of the
detector's joint budget, which the window and spo rows will measure: 2.1% of T/8 in T0 is
1.3 ps of T0/2, whose limit of 66 ps leaves 3.5 ps over the nominal 62.5 ps. The spacing
of b7 to b0, the pair around node 0, is within 0.3% at all three corners.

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

The sign-off bench ``restart`` repeats the last case on the extracted ring at every
corner with vctrl = 1.0 V. Switches on the ring nodes hold the stuck state from the start
until en falls, so the pulse starts from it at every corner: without them, a CI run of a
ring with the latch in one strip found the ring leaving the state by itself at ss_cold,
where another run of the same netlist had stayed in it, so the state is marginal there and
its outcome was left to numerical noise. The switches belong to the bench only. The row ``restart`` (at least
0.5 GHz) is met with 1.072 GHz at worst (ss_cold; section Figures). The bench prints
``restart_ghz`` only for a run whose outputs did not move before the pulse.

en low stops the ring while vctrl is at vctrl_lo. The row ``hold`` checks this on the
extracted ring at every corner: from 10 ns to 20 ns after the supply ramp the outputs
move by 13 mV at most (fs_hot), with p0 held at 1.62 V to 1.75 V and p4 at 0.50 V to
0.86 V over the eleven corners. In schematic runs of this work at vctrl = 1.5 V (decks
not kept) en low did not stop the ring, so the loop must hold vctrl at vctrl_lo while en
is low; letting en low also cut the starving bias is the plan's way to hold it at every
vctrl.
