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

When en is low, an NMOS switch pulls p4 towards vss and a PMOS switch pulls p0 towards
vdd, which stops the ring in one state (the levels are under Start-up). Every ring node
carries one NMOS and one PMOS switch, and all but these two have their gates tied off,
so every node sees the same drains.

The sizes are in ``designs/pd.json`` (W is the total width, nf the number of fingers):

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - stage inverter, each side
     - 4.8/0.15, 2
     - 10.8/0.15, 2
   * - latch inverter, each side
     - 2.0/0.15, 2
     - 4.54/0.15, 2
   * - starving device, each stage
     - 48/0.15, 12
     - 96/0.15, 24
   * - floor device, each stage
     - 1.6/1.0, 1
     -
   * - bias branch
     - 2.4/0.15, 1 and floor 0.8/2.0, 1
     - 4.8/0.15, 2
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
branch sit at the left end, out of the ring's span. The eight ring nodes run on
second-metal tracks over the devices, all drawn to one length, so every link between
stages, the crossed one included, is drawn with the same length. The stages are placed in the order 1, 4, 2, 3, with stages 4
and 3 drawn right to left, which gives the shortest tracks of the 96 arrangements.

The cell is 179.9 um by 19.7 um (3544 um2 in the LVS figure of the sign-off run below).

Figures
-------

The sign-off run ``signoff run signoff/pd.toml`` (signoff 1.6c, ngspice 45) on the ring
extracted with wire and contact resistance gave these figures. The ``vco`` bench holds
vctrl_lo for 31 ns after en rises and then steps vctrl in one transient up to vctrl_hi,
in 20 mV steps from 0.67 V to 0.97 V where 1 GHz falls at the corners. The ``restart``
bench starts in the stuck state described below and pulses en low for 3 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz), at most 0.9
     - fmax (GHz), at least 1.1
     - kvco_spread, stretch, at most 1.5
     - restart (GHz), at least 0.5
   * - tt
     - 0.424
     - 1.382
     - 1.17
     - 1.304
   * - tt_cold
     - 0.438
     - 1.387
     - 1.22
     - 1.305
   * - tt_hot
     - 0.393
     - 1.365
     - 1.17
     - 1.296
   * - ss_cold
     - 0.385
     - 1.240
     - 2.32
     - 1.156
   * - ss_hot
     - 0.341
     - 1.224
     - 2.91
     - 1.154
   * - ff_cold
     - 0.502
     - 1.555
     - 1.05
     - 1.477
   * - ff_hot
     - 0.458
     - 1.520
     - 1.04
     - 1.452
   * - sf_cold
     - 0.433
     - 1.350
     - 1.26
     - 1.290
   * - sf_hot
     - 0.396
     - 1.356
     - 1.20
     - 1.302
   * - fs_cold
     - 0.438
     - 1.405
     - 1.14
     - 1.294
   * - fs_hot
     - 0.384
     - 1.363
     - 1.17
     - 1.275

fmax is lowest at ss_hot, 11.3% above the limit, and fmin is highest at ff_cold, 44%
below it. At ss_hot fmin is 0.341 GHz, so the 31 ns hold spans 10.5 of its cycles.
The stretch row kvco_linearity is missed at ss_cold and ss_hot, where the band from
0.9 GHz to 1.1 GHz lies where the tuning curve flattens towards fmax. The bench takes
Kvco from steps of 20 mV, so it reads an ideal linear ring as about 1.1, which is its
resolution (``tests/test_benches.py`` runs every bench on an ideal ring and checks the
figures against hand calculations).

Wire resistance
---------------

The ring is signed off on an extraction that keeps wire and contact resistance
(``parasitics = "rc"`` in ``signoff/pd.toml``). The kit's contacts to diffusion are
185 ohm (n) and 585 ohm (p) each, so every source and drain region sits behind a
resistance of the order of 100 ohm unless its finger is wide enough to hold many
contacts. An earlier version of this cell, with the stage inverters at 3.0/7.2 um in four
fingers and the starving devices at 24/48 um, met vco_high with 1.23 GHz at ss_hot on a
capacitance-only extraction but read 1.02 GHz once the resistance was kept. The stage
inverters therefore use two wide fingers each and the starving devices are twice as
wide, which brings fmax back to 1.22 GHz with the resistance.

Phase spacing
-------------

``delay-window phases pd --corners tt,ss_hot,ff_cold`` runs the extracted ring (from
``signoff extract``) at vctrl = 1.0 V and measures the next rising edge of every ring
node and every output after a reference edge late in the run. The spacing of phase j to
phase j+1 is given in units of T/8. The measurement code is checked against hand-built
edges with a known skew in ``tests/test_phases.py``. The frequency it measures at tt,
1.300 GHz, agrees within 0.5% with the tuning curve that the vco bench of the sign-off run
printed at tt, 1.294 GHz at 1.0 V by linear interpolation between 1.285 GHz at 0.97 V
and 1.354 GHz at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at vctrl = 1.0 V (GHz)
     - ring nodes, worst spacing error (% of T/8)
     - outputs, worst spacing error (% of T/8)
   * - tt
     - 1.300
     - +7.55
     - -5.76
   * - ss_hot
     - 1.151
     - +7.54
     - -5.35
   * - ff_cold
     - 1.472
     - +7.15
     - -5.92

The spacing error is up to 7.6% of T/8 (about 7 ps at 1.15 GHz) on the ring nodes and
up to 5.9% on the outputs. On the capacitance-only extraction of the earlier version of
the cell it was 4.5%. Three variants of that tt run showed where it came from: with every
parasitic capacitor removed the spread was 0.06%, so the devices and their drain
junctions are balanced; with the capacitors between ring nodes moved to ground it was
2.0%, the share of the unequal total wiring on the nodes; the couplings between
neighbouring phase tracks added the rest. These variants were run once during this work
on edited copies of the extracted netlist, and their decks are not in the repository.
The larger spread with resistance was not analysed. It must fit in the edge allowance of
the joint budget of the detector, which the window and spo rows will measure, and it is
the first thing to improve in the ring's layout.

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
  moved p0 - p4 by 0.006 V to 0.13 V died out, and it was left within 1 ns at
  vctrl = 0.3 V;
- a low pulse of 3 ns on en restarted the ring from the static state in every case.

The sign-off bench ``restart`` repeats the last case on the extracted ring at every
corner with vctrl = 1.0 V, and its row ``restart`` (at least 0.5 GHz) is met. The
swing of ck0 and ck4 before the pulse, printed as ``stuck_swing_v``, is at most 1e-10 V
at every corner, so every run did start stuck.

en low stops the ring while vctrl is at vctrl_lo. The project's row ``hold`` checks this
on the extracted ring at every corner: from 10 ns to 20 ns after the supply ramp the
outputs move by less than 0.02 V, with p0 held between 1.52 V and 1.66 V and p4 between
0.95 V and 1.47 V. The NMOS switch does not pull p4 low against the stage's PMOS, but
the state is static, and the ring starts from it at every corner in the vco bench. In the sizing runs of this work (schematic, 15 fF added on every
ring node, five corners) the ring kept running with en low at vctrl = 1.0 V, 1.2 V and
1.5 V, because the starved stages overpower the switches there. The loop must therefore
hold vctrl at vctrl_lo while en is low. These sizing runs are not in the repository.
