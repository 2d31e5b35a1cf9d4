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

The NMOS starving devices of the tiles are driven by vctrl. Their PMOS starving devices
are driven by vbp, which the bias branch derives from vctrl through an NMOS into a
diode-connected PMOS. A long-channel NMOS with its gate at vdd sits beside the bias-branch
NMOS, and each tile has its own floor leg, so both starving devices conduct at
vctrl = 0.3 V, where the ring still runs at every corner.

The enable inverter drives enb from en. Stage 1 takes en and enb, so en low pulls p0 to
vdd and p4 to vss and cuts stage 1's floor leg. Stages 2 to 4 have en tied to vdd and enb
to vss, which keeps their switches off and their floor legs on.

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
Complementary nodes run at neighbouring heights for 2.6 um at most, where the links of
stages 1 and 2 leave their tile's output tracks.

The joined blends sit in a row over the tiles and the interpolating blends in a row under
them, both upside down so that each row meets the tiles' rail of its own supply. Every
node therefore has one fourth-metal drop up, to its joined blend, and two down, to the two
interpolating blends it feeds; a joined blend's second input is tied to its first at the
blend. The two interpolating blends at the middle of the row take their inputs from
either side of the middle, and the upper row stands one drop pitch apart at the middle,
so that each drop of one row falls midway between two of the other's. The bias branch and
the enable inverter sit at the left end, drawn on the tiles' rows and channels so that
vctrl, vbp, en, enb and the rails run straight into tile 1.

The cell is 74.7 um by 29.7 um, 2216 um2 in the LVS figure of the sign-off run, against
3544 um2 for the previous ring.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the ring
extracted with wire and contact resistance gave these figures. The ``vco`` bench holds
vctrl_lo for 31 ns after en rises and then steps vctrl in one transient: 30 mV steps from
0.72 V to 1.26 V, where 1 GHz falls at the corners, and a last step of 4 ns at vctrl_hi.
ring_idd_ma is the mean vdd current of the ring over whole periods, interpolated to
1.0 GHz between the two steps around it. The ``restart`` bench starts in the stuck state
described below and pulses en low for 3 ns; the ``hold`` bench holds en low at vctrl_lo.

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
     - 0.406
     - 1.292
     - 1.69
     - 1.183
     - 0.4
     - 1.944
   * - tt_cold
     - 0.423
     - 1.292
     - 1.83
     - 1.178
     - 0.1
     - 1.924
   * - tt_hot
     - 0.369
     - 1.287
     - 2.36
     - 1.187
     - 9.3
     - 2.001
   * - ss_cold
     - 0.370
     - 1.128
     - 7.40
     - 1.014
     - 0.1
     - 1.911
   * - ss_hot
     - 0.323
     - 1.131
     - 7.40
     - 1.033
     - 8.6
     - 1.963
   * - ff_cold
     - 0.484
     - 1.445
     - 1.09
     - 1.344
     - 0.1
     - 1.975
   * - ff_hot
     - 0.422
     - 1.434
     - 1.11
     - 1.341
     - 7.1
     - 2.078
   * - sf_cold
     - 0.423
     - 1.236
     - 2.62
     - 1.166
     - 0.1
     - 1.919
   * - sf_hot
     - 0.376
     - 1.270
     - 1.86
     - 1.202
     - 7.6
     - 1.993
   * - fs_cold
     - 0.415
     - 1.319
     - 1.61
     - 1.145
     - 0.1
     - 1.926
   * - fs_hot
     - 0.356
     - 1.284
     - 2.35
     - 1.143
     - 13.4
     - 2.000

fmax is lowest at ss_cold, 1.128 GHz, 2.6% above the limit and short of the 1.15 GHz that
was aimed at. fmin is highest at ff_cold, 0.484 GHz, and lowest at ss_hot, 0.323 GHz, where
the 31 ns hold at vctrl_lo spans ten of its cycles. The stretch row kvco_linearity is
missed at eight corners: at ss_cold and ss_hot the band from 0.9 GHz to 1.1 GHz reaches
the flat top of the tuning curve. ring_supply is missed at every corner (section Ring
supply). The benches are checked on an ideal ring against hand calculations in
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
     - 24.32
   * - p1
     - 23.55
   * - p2
     - 24.48
   * - p3
     - 23.42
   * - p4
     - 24.52
   * - p5
     - 23.51
   * - p6
     - 24.19
   * - p7
     - 23.34

The nodes of the links from stage 1 to 2 and from 3 to 4 (p0, p4, p2, p6) carry about
1 fF more than the others, because their links run a little past the middle of the row to
reach the interpolating blends there. The sum over all capacitors of the ring is 484.7 fF,
the ``ring_vco.wiring_fF`` figure of the sign-off run, against 702 fF for the previous
ring. Both miss what was asked of this layout: 10 fF or less on every ring node, the
plan's limit, and 351 fF or less for the ring.

The cells themselves carry most of it. Extracted alone, the tile puts 8.8 fF on op and
9.3 fF on on (its drain straps, latch columns, switch drains and its own output track)
and 1.8 to 2.0 fF on each input column, and each blend input carries 0.5 fF. A node
therefore starts at about 13 fF before the ring's link and its three drops add about
11 fF. The tile's outputs alone are near the 10 fF limit, so the limit needs a stage that
is laid out more tightly than this tile.

Ring supply
-----------

The project's row ``ring_supply`` holds the ring at 1.0 mA at its 1 GHz point, the budget of
the ring core with its blends and bias. The sign-off run gives 1.911 mA to 2.078 mA, so
the row stays on ``signoff/pending`` and is marked out of reach in ``signoff/pd.toml`` with
three attempts (``studies/ring_supply/``).

The schematic study ``python3 studies/sizing/run.py`` (``studies/sizing/results.md``)
splits the current. With 8 fF of wiring on every node, the eight blend cells alone draw
0.46 mA to 0.64 mA at 1 GHz: each of the sixteen outputs charges its 6.4 fF load and its
own drains every period, and the two half inverters of an interpolator fight while their
inputs differ. The smallest ring that was tried there still drew 1.113 mA at ff_hot.
On the layout the nodes carry about 23 fF of wiring, and the stage must be strong enough
for vco_high on them, which takes the ring to about 1.9 mA.

Phase spacing
-------------

``delay-window phases pd --corners tt,ss_hot,ff_cold`` runs the extracted ring (from
``signoff extract``) at vctrl = 1.0 V with 6.4 fF on every output, and measures the next
rising edge of every ring node and every output after a reference edge late in the run.
The spacing of phase j to phase j+1 is given in units of T/8; for the b outputs it is the
spacing of b(j) to b(j+1). ``tests/test_phases.py`` checks the measurement against
hand-built edges with a known skew. The frequency it measures at tt, 1.184 GHz, agrees
within 0.5% with the tuning curve of the vco bench at tt in the sign-off run of CI on this
design, 1.178 GHz at 1.0 V by linear interpolation between 1.172 GHz at 0.99 V and
1.190 GHz at 1.02 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at vctrl = 1.0 V (GHz)
     - ring nodes, worst spacing error (% of T/8)
     - ck outputs, worst (% of T/8)
     - b outputs, worst (% of T/8)
   * - tt
     - 1.184
     - -2.29
     - +2.16
     - +1.88
   * - ss_hot
     - 1.033
     - -2.20
     - +2.10
     - +1.76
   * - ff_cold
     - 1.343
     - -2.02
     - +2.06
     - +1.95

The spacing error is up to 2.3% of T/8 (about 2.8 ps at 1.03 GHz), against 7.6% on the
previous ring, whose phase tracks were stretched to one length. It follows the wiring of
the nodes: the largest steps are into and out of p3, and the nodes of the two link classes
differ by about 1 fF (section Wiring). It must fit in the edge allowance of the
detector's joint budget, which the window and spo rows will measure.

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
corner with vctrl = 1.0 V, and the row ``restart`` (at least 0.5 GHz) is met with
1.014 GHz at worst (ss_cold). The bench prints ``restart_ghz`` only for a run whose
outputs did not move before the pulse.

en low stops the ring while vctrl is at vctrl_lo. The row ``hold`` checks this on the
extracted ring at every corner: from 10 ns to 20 ns after the supply ramp the outputs
move by 13 mV at most (fs_hot), with p0 held at 1.62 V to 1.75 V and p4 at 0.50 V to
0.86 V over the eleven corners. In schematic runs of this work at vctrl = 1.5 V (decks
not kept) en low did not stop the ring, so the loop must hold vctrl at vctrl_lo while en
is low; letting en low also cut the starving bias is the plan's way to hold it at every
vctrl.
