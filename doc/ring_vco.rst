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
Complementary nodes never take neighbouring heights.

The joined blends sit in a row over the tiles and the interpolating blends in a row under
them, both upside down so that each row meets the tiles' rail of its own supply. Every
node therefore has one fourth-metal drop up, to its joined blend, and two down, to the two
interpolating blends it feeds; a joined blend's second input is tied to its first at the
blend. The two interpolating blends at the middle of the row take their inputs from
either side of the middle, and the upper row stands one drop pitch apart at the middle,
so that each drop of one row falls midway between two of the other's. The bias branch and
the enable inverter sit at the left end, drawn on the tiles' rows and channels so that
vctrl, vbp, en, enb and the rails run straight into tile 1.

The cell is 74.7 um by 28.9 um; the LVS figure of the sign-off run gives its area below.

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the ring
extracted with wire and contact resistance gave these figures. The ``vco`` bench holds
vctrl_lo for 31 ns after en rises and then steps vctrl in one transient: 30 mV steps from
0.72 V to 1.26 V, where 1 GHz falls at the corners, and a last step of 4 ns at vctrl_hi.
ring_idd_ma is the mean vdd current of the ring over whole periods, interpolated to
1.0 GHz between the two steps around it. The ``restart`` bench starts in the stuck state
described below and pulses en low for 3 ns; the ``hold`` bench holds en low at vctrl_lo.

FIGURES_TABLE

Wiring
------

WIRING_TEXT

Ring supply
-----------

SUPPLY_TEXT

Phase spacing
-------------

PHASES_TEXT

Start-up
--------

STARTUP_TEXT
