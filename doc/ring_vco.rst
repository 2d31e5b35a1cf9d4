Ring VCO
========

``ring_vco`` is the four-stage pseudo-differential ring of the PD/VCO macro. Each stage
has two current-starved inverters with a cross-coupled latch between its outputs, and the
fourth stage feeds the first with its outputs crossed, so the ring gives eight phases
spaced by T/8. Every ring node drives the next stage, its own stage's latch, a tap buffer
and the inputs of two blend cells, the loads that the detector will use. The cell
contains only ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` devices.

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
     - buffered ring phases; ck(j+1) lags ck(j) by T/8, ck4 is the complement of ck0

The ring nodes ``p0`` to ``p7`` are labelled in the layout, and ``ck(j)`` is buffered
from ``p(j)``. Benches probe them as ``v(xdut.p0)``.

Circuit
-------

The NMOS starving device of each stage is driven by vctrl. The PMOS starving device is
driven by vbp, which a bias branch derives from vctrl through an NMOS into a
diode-connected PMOS of the same ratio. A long-channel NMOS with its gate at vdd sits
beside every NMOS starving device and beside the bias-branch NMOS. These floor devices
keep both starving devices conducting at vctrl = 0.3 V, where the ring still runs at
every corner. Both sides of a stage and its latch share the two starved rails, so the
latch can never overpower a starved stage.

When en is low, an NMOS switch pulls p4 to vss and a PMOS switch pulls p0 to vdd. Every
ring node carries one NMOS and one PMOS switch, and all but these two have their gates
tied off, so every node sees the same drains.

The sizes are in ``designs/pd.json`` (W is the total width, nf the number of fingers):

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - stage inverter, each side
     - 3.0/0.15, 4
     - 7.2/0.15, 4
   * - latch inverter, each side
     - 1.26/0.15, 2
     - 3.02/0.15, 2
   * - starving device, each stage
     - 24/0.15, 6
     - 48/0.15, 12
   * - floor device, each stage
     - 1.6/1.0, 1
     -
   * - bias branch
     - 1.6/0.15, 1 and floor 0.55/2.0, 1
     - 3.2/0.15, 2
   * - enable switch, each node
     - 1.0/0.15, 1
     - 4.0/0.15, 2
   * - tap buffer, first and second inverter
     - 0.42/0.15 and 1.0/0.15
     - 0.84/0.15 and 2.0/0.15
   * - blend input, two on each node
     - 0.5/0.15
     - 1.2/0.15

Layout
------

The layout is drawn by ``delay-window layout pd`` with ``klayout.db`` from the project's
own primitives. Every item of the row is a PMOS strip in one long nwell over an NMOS
strip. Where the two strips share a gate, one poly line runs through both, and drains of
one net are joined by a first-metal strap across the gap. Gate contacts lie on two
lanes in that gap. Nets that are not ring nodes are routed in a channel of
second-metal tracks above the PMOS strip or below the NMOS strip.

The two sides of each stage sit on one strip in the order A B B A, and the latch pair on
the next two strips in the order LA LB, LB LA, with a dummy device at each end of the
group. Each side then owns the same number of end and inner drain regions, so every ring
node carries the same drain junctions. The starving devices, floor devices and bias
branch sit at the left end, out of the ring's span. The eight ring nodes run on second-metal tracks over the devices,
all drawn to one length, so every link between stages, the crossed one included, is
drawn with the same length. The stages are placed in the order 1, 4, 2, 3, with stages 4
and 3 drawn right to left, which gives the shortest tracks of the 96 arrangements.

The cell is 166.2 um by 18.3 um (3041 um2 in the LVS figure of the sign-off run below).

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the
extracted ring gave these figures. The ``vco`` bench holds vctrl_lo for 36 ns after en
rises and then steps vctrl in one transient up to vctrl_hi. The ``restart`` bench starts
in the stuck state described below and pulses en low for 3 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz), at most 0.9
     - fmax (GHz), at least 1.1
     - kvco_spread, stretch, at most 1.5
     - restart (GHz), at least 0.5
   * - tt
     - 0.431
     - 1.468
     - 1.15
     - 1.292
   * - tt_cold
     - 0.441
     - 1.483
     - 1.27
     - 1.294
   * - tt_hot
     - 0.408
     - 1.430
     - 1.22
     - 1.278
   * - ss_cold
     - 0.394
     - 1.269
     - 2.00
     - 1.091
   * - ss_hot
     - 0.354
     - 1.228
     - 3.29
     - 1.086
   * - ff_cold
     - 0.501
     - 1.704
     - 1.02
     - 1.519
   * - ff_hot
     - 0.473
     - 1.640
     - 1.02
     - 1.483
   * - sf_cold
     - 0.447
     - 1.444
     - 1.31
     - 1.311
   * - sf_hot
     - 0.420
     - 1.433
     - 1.32
     - 1.317
   * - fs_cold
     - 0.429
     - 1.486
     - 1.17
     - 1.227
   * - fs_hot
     - 0.393
     - 1.402
     - 1.45
     - 1.211

fmax is lowest at ss_hot, 11.6% above the limit, and fmin is highest at ff_cold, 44%
below it. The stretch row kvco_linearity is missed at ss_cold and ss_hot, where the
band from 0.9 GHz to 1.1 GHz lies where the tuning curve flattens towards fmax. The
bench takes Kvco from steps of 20 mV, so it reads an ideal linear ring as 1.14, which is
its resolution (``tests/test_benches.py`` runs every bench on an ideal ring and checks the
figures against hand calculations).

Wire resistance
---------------

The sign-off extraction is signoff's default, which keeps the wiring capacitance and no
wire resistance. The same vco bench on an extraction with ``parasitics = "rc"`` (a copy
of ``signoff/pd.toml`` with that one key added, ``signoff sim`` at ss_hot, on this
layout) gave fmax = 1.02 GHz and fmin = 0.34 GHz, so vco_high is missed at ss_hot
once the resistance is kept. In the resistor network of that extraction every device
terminal sits about 100 ohm to 140 ohm from its neighbours on the same net. A variant
of the layout with 1.5 um wide starved-rail tracks gained 10% in fmax when the
resistors of the supply, bias and starved-rail nets were set near zero, and 5% when
those of the ring nodes were. The contacts of the narrow fingers are the first suspect:
a trial with the stage inverters at 3.6/8.4 um in two fingers and the latch at
1.5/3.52 um, so with wider fingers and more contacts, reached 1.11 GHz with wire
resistance at ss_hot. The cause was not settled in this release, and the macro must not
be signed off before the ring meets vco_high with wire resistance. The pending row
``release1:cell:pd_vco`` carries this condition.

Phase spacing
-------------

``delay-window phases pd --corners tt,ss_hot,ff_cold`` runs the extracted ring (from
``signoff extract``) at vctrl = 1.0 V and measures the next rising edge of every ring
node and every output after a reference edge late in the run. The spacing of phase j to
phase j+1 is given in units of T/8. The measurement code is checked against hand-built
edges with a known skew in ``tests/test_phases.py``. The frequency it measures at tt,
1.293 GHz, agrees within 0.3% with the tuning curve that the vco bench of the sign-off run
printed at tt (1.279 GHz at 0.99 V and 1.300 GHz at 1.01 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - f at vctrl = 1.0 V (GHz)
     - ring nodes, worst spacing error (% of T/8)
     - outputs, worst spacing error (% of T/8)
   * - tt
     - 1.293
     - +4.17
     - +4.00
   * - ss_hot
     - 1.087
     - +3.35
     - +3.24
   * - ff_cold
     - 1.518
     - +4.46
     - +4.03

The spacing error is up to 4.5% of T/8 (about 4 ps at 1.52 GHz) on the ring nodes and up
to 4.0% on the outputs. Three variants of the tt run on the same devices show where it
comes from. With every parasitic capacitor removed, the spread is 0.06%, so the devices
and their drain junctions are balanced. With the capacitors between ring nodes moved to
ground, it is 2.0%, the share of the unequal total wiring on the nodes (19.9 fF on p3
up to 22.6 fF on p1 in the sign-off extraction). The couplings between neighbouring
phase tracks add the rest. These variants were run once during this work on edited
copies of the extracted netlist, and their decks are not in the repository. The spread must fit in the edge allowance
of the joint budget of the detector, which the window and spo rows will measure.

Start-up
--------

A chip must hold en low until vdd has settled and then raise it. With en tied to vdd,
the ring has a second, static, equilibrium: both outputs of stages 1 and 3 low and both
outputs of stages 2 and 4 high. Each main inverter is then satisfied, and only the
weak latches oppose the state. The study deck ``benches/startup_en_high.sp``, run by
``benches/startup_en_high.sh tt ss_hot ff_cold`` on the schematic, showed that:

- a vdd ramp of 1 ns or 50 ns with en tied high started the ring at vctrl = 0.3 V,
  0.9 V and 1.5 V at all three corners;
- the static state is a true equilibrium at vctrl = 0.9 V and 1.5 V, where kicks that
  moved p0 - p4 by 0.01 V to 0.36 V died out, and it was left within 1 ns at
  vctrl = 0.3 V;
- a low pulse of 3 ns on en restarted the ring from the static state in every case.

The sign-off bench ``restart`` repeats the last case on the extracted ring at every
corner with vctrl = 1.0 V, and its row ``restart`` (at least 0.5 GHz) is met. The
swing of ck0 and ck4 before the pulse, printed as ``stuck_swing_v``, is below 1e-13 V
at every corner, so every run did start stuck.

en low stops the ring while vctrl is at vctrl_lo. The project's row ``hold`` checks this
on the extracted ring at every corner: from 10 ns to 20 ns after the supply ramp the
outputs move by less than 1e-5 V, with p0 held between 1.43 V and 1.64 V and p4 between
0.36 V and 0.76 V. In the sizing runs of this work (schematic, 15 fF added on every
ring node, five corners) the ring kept running with en low at vctrl = 1.0 V, 1.2 V and
1.5 V, because the starved stages overpower the switches there. The loop must therefore
hold vctrl at vctrl_lo while en is low. These sizing runs are not in the repository.
