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
every bench loads each output with 13.4 fF: 9.6 fF for two inputs of the drawn ``ao22``
(``studies/load/ao22_input.sp``) and 3.8 fF for the drawn ``driver``
(``studies/load/driver_input.sp``), both on their extraction at tt. Before the gates were
drawn, the benches took 9.6 fF from schematic estimates.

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

The cell is 82.6 um by 32.2 um, 2659 um2 in the area figure of the sign-off run, against
2204 um2 for the earlier ring, whose tiles stood in one row, and 3544 um2 for the ring before the
stage tile. The wider tile and the rows of blends that no longer fill the row's length cost
the area.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) at commit
35a106c, on the ring extracted with wire and contact resistance and with 13.4 fF on each
output, gave these figures. The ring is the one first signed off at commit 08fe359 with
9.6 fF on each output. The heavier outputs raised ring_idd_ma by 3% to 4% and moved fmin,
fmax, restart and kvco_spread by 0.8% or less. ``.ci/run`` on a clean clone at commit
d97bb95 read fmin and fmax within 0.01% of the run at 08fe359 and restart, ring_idd_ma and
kvco_spread within 0.8%, which is how far those readings move between two runs of one
netlist. The one ``vco`` deck runs
one transient at a 25 ps step limit:

- vdd ramps with en high while switches of the bench hold the ring in the stuck state
  (section Start-up); en falls for 3 ns and the switches open, and from 3.5 ns to 6.5 ns
  after en rises the deck reads ``restart_ghz`` over whole periods at vctrl = 1.0 V;
- vctrl_hi for 2.8 ns and vctrl_lo for 7.5 ns give ``fmax_ghz`` and ``fmin_ghz`` over
  whole periods once the bias branch has settled; each window holds a whole period down
  to 0.75 GHz and 0.25 GHz, and the restart window down to 0.5 GHz;
- a ramp of vctrl from 0.6 V to 1.12 V at 25 mV/ns, over the range where the band from
  0.9 GHz to 1.1 GHz falls at the corners, is read period by period: each whole period gives a frequency, the mean vdd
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
     - 0.577
     - 1.343
     - 1.32
     - 1.263
     - 0.02
     - 1.144
   * - tt_cold
     - 0.592
     - 1.344
     - 1.33
     - 1.252
     - 0.12
     - 1.142
   * - tt_hot
     - 0.546
     - 1.339
     - 1.38
     - 1.262
     - 0.15
     - 1.180
   * - ss_cold
     - 0.518
     - 1.168
     - 6.24
     - 1.048
     - 0.01
     - 1.109
   * - ss_hot
     - 0.482
     - 1.168
     - 6.44
     - 1.074
     - 0.08
     - 1.141
   * - ff_cold
     - 0.673
     - 1.514
     - 1.17
     - 1.446
     - 0.32
     - 1.174
   * - ff_hot
     - 0.616
     - 1.512
     - 1.11
     - 1.446
     - 0.31
     - 1.223
   * - sf_cold
     - 0.580
     - 1.292
     - 1.63
     - 1.244
     - 0.03
     - 1.138
   * - sf_hot
     - 0.545
     - 1.330
     - 1.37
     - 1.280
     - 0.08
     - 1.178
   * - fs_cold
     - 0.594
     - 1.358
     - 1.32
     - 1.202
     - 0.21
     - 1.143
   * - fs_hot
     - 0.536
     - 1.324
     - 1.63
     - 1.199
     - 0.98
     - 1.173

fmax is lowest at ss_hot and ss_cold, 1.167 GHz, 6% above the limit and 1.5% above the
1.15 GHz that was aimed at; the core was sized down to it (section Sizing). The deck reads
fmax about 1.2% low at ss_hot against the same extraction at a 5 ps step limit held
longer at vctrl_hi (runs of this work on the earlier tile): about 0.8% from its 25 ps step
limit and 0.4% because the ring is still settling from the step of vctrl. The error makes
the row harder to meet, not easier. fmin is highest at ff_cold, 0.673 GHz. restart reads
lowest at ss_cold, 1.048 GHz, a mean over whole periods from 3.5 ns after en rises, while
the ring is still coming up to speed (section Start-up). hold is 1.0 mV at worst (fs_hot),
against 34 mV at ff_hot on the earlier tile (section Start-up). ring_supply reads 1.109 mA
(ss_cold) to 1.223 mA (ff_hot), and is still missed at every corner (section Ring
supply). With 9.6 fF on each output it read 1.066 mA to 1.178 mA, 22% to 24% less than the
1.393 mA to 1.522 mA of the earlier tile at every corner.
The stretch row kvco_linearity is missed at ss_cold (6.24) and ss_hot (6.44), where fmax is
1.167 GHz and the band from 0.9 GHz to 1.1 GHz reaches the flat top of the tuning curve
(1.1 GHz falls at about 1.01 V at ss_hot and 1.06 V at ss_cold), and at sf_cold (1.63) and fs_hot (1.64), and met
elsewhere. Sizing the core down to the 1.15 GHz aim made the top of the curve flatter at
the slow corners: on the earlier tile, with fmax 1.245 GHz, they read 3.31 and 3.17. The
ramp starts at 0.6 V, where it started at 0.68 V until this tile: at ff_hot the resized
ring ran at 1.00 GHz already at 0.70 V, so the band's lower edge lay under the ramp and
the deck printed no spread there. The deck takes the slope between neighbouring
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
flattens as this one does: without a lag and behind a lag of 1.2 ns the deck reads its
spread within 2%; behind the lag it read 4% high while the ramp started at 0.68 V. A
linear ideal ring reads 1.109, where the test asks 1.1 at most, a listed miss: each period
reads to about 0.06%, so slopes between neighbouring periods 25 mV apart alternate by about
5%. The deck is checked on an ideal ring
against hand calculations in ``tests/test_benches.py``, including the runs that must print
nothing: a stalled ring, a ring that was never stuck, a ring that runs with en low at
vctrl_hi only or at vctrl_lo only, and a ring with no period on the ramp, which must give no
current at 1 GHz.

Bench time
----------

The vco deck took 65 s and 67 s of user CPU time at ss_hot for the whole of
``signoff sim signoff/pd.toml vco --corner ss_hot``, extraction included, in two runs at
once on an otherwise idle machine at commit 08fe359, against the plan's 80 s. On the
earlier tile the deck had taken 56 s and 54 s in ngspice alone. The transient is now 49 ns,
because the ramp starts at 0.6 V in place of 0.68 V (section Figures), and the extraction
keeps 4,245 resistors for 426 devices, against 4,419 on the earlier tile. Each timestep
costs the same whether the ring moves or not, and at a 25 ps step limit ngspice rarely
takes a shorter step, so the time follows the length of the transient. In runs of this
work on the earlier tile's extracted ring at vctrl = 0.9 V and ss_hot, 20 ns of transient
took 112 s at a 5 ps limit, 54 s at 10 ps, 32 s at 20 ps and 27 s at 25 ps, four runs at
a time, and read 0.9987, 0.9983, 0.9963 and 0.9949 GHz. The three benches that this deck
replaced took 280 s, 83 s and 88 s. ``.ci/run`` on a clean clone with an empty HOME took
188 s on eight cores at commit d97bb95, against 222 s on the earlier tile (f18766c), and
436 s pinned to two cores with taskset at commit 208da51, against 449 s on the earlier tile
(289b001).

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
factors at 1, that path of the study read the sign-off figures at ss_hot within 0.05% on the
earlier tile (fmax 1.2371 GHz against 1.2367 GHz; one run of this work). The results, from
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
     - 0.577
     - 1.342
     - 1.262
     - 0.02
     - 1.108
     - 1.33
   * - ss, 1.62 V, 0 C
     - 0.404
     - 0.950, missed
     - no value
     - 0.02
     - no value
     - no value
   * - ff, 1.62 V, 100 C
     - 0.509
     - 1.319
     - 1.257
     - 1.05
     - 1.033
     - 1.66
   * - ss_hot, res and cap keys high
     - 0.481
     - 1.167
     - 1.081
     - 0.06
     - 1.097
     - 6.50
   * - ff_cold, res and cap keys low
     - 0.672
     - 1.513
     - 1.445
     - 0.33
     - 1.129
     - 1.18
   * - ss_hot, R x 1.63, C x 1.19
     - 0.427
     - 1.008, missed
     - 0.930
     - 0.24
     - 1.298
     - 9.23
   * - ff_cold, R x 0.38, C x 0.81
     - 0.774
     - 1.801
     - 1.710
     - 0.01
     - 1.057
     - 1.68

The ring misses vco_high at two crossings, as the earlier tile did, and by more. At ss_cold
and 1.62 V it tops out at 0.950 GHz, so it never reaches the 1 GHz point and gives no
current there; it also gives no restart figure, because its read window, 3.5 ns to 6.5 ns
after en rises, holds no whole period of a ring this slow coming up to speed (on the
earlier tile the first edge came 4.7 ns after en rose, in a run of the same deck with its
edges printed). With the wiring's resistance 1.63 times and its capacitance 1.19 times the
extraction's at ss_hot, fmax falls 13.6% to 1.008 GHz. The earlier tile, with fmax
1.245 GHz at ss_hot, read 1.023 GHz and 1.076 GHz there. This tile was sized down to the
1.15 GHz aim at the sign-off corners for the least current (section Sizing), and the
crossings show what that margin leaves: a ring that met vco_high at both crossings would
need fmax 9% and 16% higher at the sign-off corners, 1.27 GHz and 1.35 GHz at ss_hot, more
than even the earlier sizes gave on this tile (1.309 GHz at 1.464 mA on the scale deck). The ring is not mended for the crossings here;
they stand in the reason of ``release1:study:crossings_pd``. vco_low and hold are met at
every crossing, and restart wherever it reads. ring_supply is missed at every crossing
where it reads, as at the sign-off corners, and the stretch row kvco_linearity at ss_hot,
at ss_hot with the scaled wiring, at ff and 1.62 V and at ff_cold with the scaled wiring.
The delay line and the macro have not been run at the crossings. The table is from
``studies/crossings/results.md``, written by ``python3 studies/crossings/run.py`` at commit
08fe359.

Wiring
------

The wiring of each ring node is the sum of the parasitic capacitors on it in the extracted
netlist, to vss and to other nets. ``python3 studies/wiring/run.py`` extracts the ring and
its cells as the sign-off does and prints it, split into four parts: the stage's own
output in the tile extracted alone, the next stage's input in the tile alone, the four
blend inputs the node drives, each in its cell alone, and the rest, which is the link, the
drops and what all of these couple to once they stand in the ring. The run at commit
08fe359 gave:

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Own output alone
     - Next input alone
     - Blend inputs alone
     - Rest
   * - p0
     - 16.20
     - 6.31
     - 1.81
     - 1.97
     - 6.11
   * - p1
     - 15.50
     - 6.06
     - 1.66
     - 1.90
     - 5.88
   * - p2
     - 16.37
     - 6.31
     - 1.81
     - 1.84
     - 6.42
   * - p3
     - 15.59
     - 6.06
     - 1.81
     - 1.85
     - 5.86
   * - p4
     - 16.44
     - 6.06
     - 1.66
     - 2.06
     - 6.66
   * - p5
     - 15.73
     - 6.31
     - 1.81
     - 1.89
     - 5.72
   * - p6
     - 15.65
     - 6.06
     - 1.66
     - 1.83
     - 6.09
   * - p7
     - 15.49
     - 6.31
     - 1.66
     - 1.89
     - 5.63

The nodes carry 15.5 fF to 16.4 fF, against 20.4 fF to 22.8 fF on the earlier tile with
its starving devices over and under the core. The sum over all capacitors of the ring is
494.6 fF, against 460.3 fF before: the rails and the starving devices' tracks are longer
in the wider tile, but they are not ring nodes. The plan aims this tile at about 12 fF a
node (delay-window architecture, section Stage tile and current budget). That is out of
reach with this tile and ring, for these reasons, each read from the table:

- the first three parts come to 9.6 fF to 10.1 fF before a single um of link or drop. The
  own output is the drain columns of the inverter, latch and switch strips, each running
  through the core row beside source columns on sp and sn, and the latch gates; at the
  earlier widths it was 7.8 fF, and scaling the core down moved it slowly (6.3 fF at 0.6
  of the widths, ``studies/scale/results.md``);
- the rest, 5.6 fF to 6.7 fF, holds the links and drops. A node whose link runs along its
  row (p0, p2, p4, p6) has about 20 um of third-metal link over the load's core and 19 um
  to 25 um of fourth-metal drops; a node whose link changes rows (p1, p3, p5, p7) has
  about 35 um of fourth metal, its vertical and two drops, and 5 um to 9 um of third
  metal. Those lengths follow from a core's width and a tile's height, since each link
  starts at the driver's nearest output column and ends at the load's gate column, and
  each drop crosses the tile's channel to a blend pin;
- 12 fF would leave 1.9 fF to 2.4 fF for all the links and drops, about a third of what
  they take.

The nodes whose links run along a row carry 15.65 fF to 16.44 fF, and those that change
rows 15.49 fF to 15.73 fF. The half turn makes the links of stages 1 to 2 and 3 to 4 alike and those of 2 to 3
and 4 to 1 alike, but not the two kinds, so the node spacing alternates slightly (section
Phase spacing). The largest single coupling is between a node and its complement, inside
the tile and along the drops to a blend's a and an inputs.

Sizing
------

The tile's core was resized for this wiring on the extracted ring with
``studies/scale/run.py``, which lays out and extracts the ring for each size set and reads
fmax at vctrl_hi at ss_cold and ss_hot and the current at the 1 GHz point at ff_hot, where
the ring draws the most. The aim was the least current with fmax at ss_hot at 1.15 GHz or
more. Every set tried, with the width of each role (um) and its figures on the scale
study's deck, which reads fmax up to 1% above the vco deck:

.. list-table::
   :header-rows: 1

   * - Set
     - Inverters n/p
     - Latch n/p
     - Starving n/p
     - Node wiring (fF)
     - fmax at ss_hot (GHz)
     - Current at ff_hot (mA)
   * - earlier sizes
     - 4.8/8.0
     - 1.68/3.0
     - 40/60
     - 17.3 to 18.6
     - 1.309
     - 1.464
   * - all at 0.9
     - 4.32/7.2
     - 1.51/2.7
     - 36/54
     - 16.9 to 18.1
     - 1.264
     - 1.401
   * - all at 0.8
     - 3.84/6.4
     - 1.34/2.4
     - 32/48
     - 16.4 to 17.5
     - 1.204
     - 1.338
   * - all at 0.75
     - 3.6/6.0
     - 1.26/2.25
     - 30/44
     - 16.1 to 17.2
     - 1.165
     - 1.306
   * - all at 0.7
     - 3.36/5.6
     - 1.18/2.1
     - 28/42
     - 16.1 to 17.1
     - 1.132
     - 1.278
   * - all at 0.6
     - 2.88/4.8
     - 1.01/1.8
     - 24/36
     - 15.4 to 16.4
     - 1.060
     - 1.206
   * - core at 0.75
     - 3.6/6.0
     - 1.26/2.25
     - 40/60
     - 16.1 to 17.2
     - 1.197
     - 1.306
   * - core at 0.7
     - 3.36/5.6
     - 1.18/2.1
     - 40/60
     - 16.1 to 17.2
     - 1.169
     - 1.278
   * - core at 0.65
     - 3.12/5.2
     - 1.09/1.95
     - 40/60
     - 15.9 to 17.0
     - 1.141
     - 1.241
   * - core at 0.6
     - 2.88/4.8
     - 1.01/1.8
     - 40/60
     - 15.5 to 16.5
     - 1.105
     - 1.207
   * - core at 0.7, latch at 0.85 of it
     - 3.36/5.6
     - 1.0/1.78
     - 40/60
     - 15.8 to 16.7
     - 1.214
     - 1.230
   * - core at 0.7, latch at 0.7 of it
     - 3.36/5.6
     - 0.84/1.47
     - 40/60
     - 15.8 to 16.7
     - 1.249
     - 1.198
   * - signed off
     - 3.02/5.04
     - 0.84/1.47
     - 40/60
     - 15.5 to 16.4
     - 1.175
     - 1.180
   * - inverters at 2.68/4.48
     - 2.68/4.48
     - 0.84/1.47
     - 40/60
     - 15.5 to 16.4
     - 1.091
     - 1.166

(``studies/scale/results.md``, ``results_core.md``, ``results_latch.md`` and
``results_stage.md``; the first holds the sets scaled from the earlier sizes, the others
the sets named.) Scaling the starving devices with the core lost fmax for no current: at
0.7 the current was the same with them whole and fmax 3% higher. The latch was the
larger lever: at 0.7 of the core, a latch of 0.84/1.47 um raised fmax by 7% and cut the
current by 6%, because a weaker latch fights each edge less, and its NMOS is then the
kit's 0.42 um a finger. The inverters then went down until fmax at ss_hot came near
1.15 GHz. The sign-off runs of two sets agree with the study within 1%: the core at 0.7
read fmax 1.161 GHz at ss_hot and 1.161 mA to 1.279 mA at the 1 GHz point, and the signed
off set the figures of section Figures.

Ring supply
-----------

The project's row ``ring_supply`` holds the ring at 1.0 mA at its 1 GHz point, the budget of
the ring core with its blends and bias. The sign-off run gives 1.066 mA (ss_cold) to
1.178 mA (ff_hot), so the row stays on ``signoff/pending`` and is marked out of reach in
``signoff/pd.toml`` with six attempts (``studies/ring_supply/``). The sixth is this ring:
the tile with its starving devices beside the core, the ring in two rows of two and the
core resized for the new wiring took 22% to 24% off the 1.393 mA to 1.522 mA of the fifth
at every corner. The plan projected about 1.2 mA at ff_hot for a tile of 12 fF a node;
this one, at 15.5 fF to 16.4 fF a node, reads 1.178 mA, because the weaker latch saved
more than the plan counted on.

The schematic study ``studies/sizing/run.py`` splits the current between the ring core
and the blends, which it feeds from a supply of their own. With 16 fF on every node in
place of the wiring (``studies/sizing/results_16fF.md``), the three whole blends draw
0.221 mA to 0.275 mA at 1 GHz over six corners, as on the earlier tile, and the rest of the
ring 0.695 mA to 0.746 mA, against 0.985 mA to 1.074 mA with the earlier core and 22 fF
(``studies/sizing/results_22fF.md``). The schematic's total, 0.920 mA to 1.022 mA, meets
the row at five of the six corners; the extraction reads 0.15 mA to 0.17 mA more. The
schematic stands in for the layout with 16 fF from each node to vss, 4 fF on each rail and
60 ohm in each starving source only, so it holds no coupling between nodes, no wiring on
the blends' outputs and no resistance in the links. By hand
the six outputs, each charging its 9.6 fF, its own drains and its share of the latch, draw
0.136 mA at 1.8 V and 1 GHz, against 0.232 mA on the schematic at tt. The rest is
contention: the halves of an interpolator fight for T/8 on every edge, and the slow ring
edges keep both devices of a half inverter on while they pass its threshold
(``studies/ring_supply/attempt_5.md``). ``tests/test_studies.py`` keeps the hand figure as
a listed miss.

What remains of the gap is the wiring that section Wiring shows out of reach with this
tile, and the blends' contention, which no size of the core removes.

High time of the blend outputs
------------------------------

The sizing study also reads how long b0 and ck0 stay above vdd/2 in a period at the 1 GHz
point. With the signed-off sizes, the blend dummies and 16 fF on every node
(``studies/sizing/results_16fF.md``) that time departs from half a period by -0.26 T/8
(sf_cold) to +0.15 T/8 (fs_hot), and ck0 follows b0 within 0.04 T/8, so the departure is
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
known delays. The run at commit 08fe359 gave:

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
     - 0.784
     - -3.85
     - 68.8
     - 191.5
     - 196.5
     - 64.5
     - 123.3
   * - ss_hot
     - 0.831
     - +3.87
     - 69.6
     - 224.5
     - 196.7
     - 97.0
     - 121.4
   * - ff_cold
     - 0.735
     - -2.47
     - 69.1
     - 170.2
     - 197.0
     - 44.4
     - 123.5
   * - sf_cold
     - 0.757
     - -4.90
     - 71.1
     - 165.1
     - 197.1
     - 38.2
     - 125.4
   * - fs_hot
     - 0.805
     - +3.50
     - 62.9
     - 224.4
     - 192.1
     - 96.9
     - 118.0

Every output lags its nodes by one blend delay, about 120 ps on the extraction with 9.6 fF
on each output: ck4 rises 118 ps to 125 ps after node 0, and b3 and b4, whose nodes cross
T/16 before and after node 0, 63 ps to 71 ps and 192 ps to 197 ps after it. A taken from
the rise of b3 to the rise of b4 is 126.0 ps to 129.1 ps wide, so T0/2 lies from 63.0 ps to
64.6 ps, within the plan's 42 ps to 66 ps at these five corners, and the centre of A lies
8.8 ps to 11.8 ps after the rise of ck4. On the earlier tile T0/2 lay from 62.4 ps to
63.6 ps and the centre 7.9 ps to 10.3 ps after ck4. A taken from the rise of b3 to the fall
of b0 would be 94 ps to 162 ps wide (T0/2 up to 81 ps at fs_hot), because the
fall of b0 carries the blend's rise and fall skew, and b7 falls from 33 ps before to 34 ps
after the rise of b3, so it cannot stand in for an inverted b4. The detector's A is
therefore started and ended on rising edges of b3 and b4 (``release1:cell:pd_logic``).

The spacing error of the ring nodes is up to 4.9% of T/8 at 1 GHz (6.1 ps, sf_cold),
against 3.8% on the earlier tile. At tt, ss_hot and sf_cold the spacings alternate: the
delays into stages 2 and 4 (p0 to p1 and p2 to p3) are 2.5% to 4.0% of T/8 long and those
into stages 3 and 1 (p1 to p2 and p3 to p4) 1.3% to 4.9% short, while the spacings from p4
back to p0 lie within 3.3%. ff_cold shows the same pattern within 2.5%, and at fs_hot the
largest errors fall from p5 to p7 (+3.5% and -2.8%). Stages 2 and 4 drive the links that
change rows, so the two kinds of link do not load alike, although their nodes' wiring
differs by less than 1 fF (section Wiring). The spacing enters A only through the nodes around node 0, and the width of A
above already holds it. The spacing of the other blend outputs is no longer measured,
because only b0, b3, b4, b7, ck0 and ck4 remain.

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
``restart`` (at least 0.5 GHz) is met with 1.047 GHz at worst (ss_cold; section Figures).
The deck prints ``restart_ghz`` only for a run whose outputs did not move before the pulse.

en low cuts the starving bias (section Circuit), so the ring stands still at every vctrl:
the row ``hold`` reads the swing of ck0 and ck4 with en low at vctrl_hi and at vctrl_lo,
1.2 mV at worst (fs_hot) on this tile and under 0.4 mV at the other corners. The earlier
tile read 34 mV at ff_hot and under 0.5 mV elsewhere. The 34 mV was a slow settling, not an
oscillation. A run of the same deck on the earlier tile at ff_hot with the nodes printed every 0.25 ns
(one run of this work) showed that p0, held high by its 0.84 um switch, fell from 1.77 V
to 1.15 V over the 4 ns after en fell, and p4 rose from 0 V to 0.39 V, as stage 1's own
inverters reached them through the stage's floating rails (the bridge described below),
and ck0 followed from 0 V to 47 mV. Seven more runs at ff_hot, with en falling at other
phases of the ring (the end of the ramp moved by 3 mV steps), left p0 at 1.22 V to 1.47 V,
p4 at 0.20 V to 0.33 V and the hold swing at 12 mV or less. With a whole blend at every
position the same row read 2.0 mV, so where stage 1 comes to rest depends on the state
in which en finds the ring. The switches are the kit's smallest, and this tile, with its
weaker inverters and latch, keeps them; its inverters and latch, which reach a held node
through the floating rails, are weaker against the same switches. On the schematic at the earlier sizes,
in runs of this work
with en low for 35 ns after the supply ramp (decks not kept), the swing stayed under
3.4 mV at vctrl = 0.3 V and 1.5 V at tt, ss_cold, ff_hot, ff_cold, sf_cold and fs_hot, and
at 1.5 V at ss_hot. The ring rested with p0 at 1.18 V to 1.36 V, p1 to p3 at 1.10 V to
1.33 V, held by their own charge, and p4 to p7 near vss. Before the cut, en low held the
ring only at vctrl_lo. A cut of vbp alone, with the NMOS starving devices
left on vctrl, did not hold it: at 1.5 V stage 1's NMOS pulled p0 down to 0.45 V against
the PMOS switch, and at ff_hot the outputs swung by 0.98 V.

With en low the ring still draws current from vdd. On the schematic of the earlier tile at
vctrl = 1.5 V, with en low from the supply ramp (runs of this work, decks not kept), the mean vdd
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
node up. At vctrl = 1.0 V the earlier tile's ring made its first edge up to about 3 ns
after en rose (ss_cold, 3.1 ns) and ran at speed a nanosecond later. At vctrl_lo, where the bias
branch carries only its floor current, vbp takes longer still, so the vco deck reads fmin
before en falls for the hold and not after. A loop that raises en should allow for this
delay; no row bounds it.
