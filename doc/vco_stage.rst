Ring stage tile
===============

``vco_stage`` is one stage of the ring VCO, drawn once and placed as an instance wherever
the design needs a stage: four times in ``ring_vco``, and in the delay line that follows.
It holds two current-starved inverters, one for each side, a cross-coupled latch between
their outputs, the NMOS and PMOS starving devices with the floor leg, and the enable
switches. It contains only ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``
devices.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and 0 V
   * - vctrl
     - analog input
     - gate of the NMOS starving device; in ``ring_vco`` it takes vn, which the ring's
       pass gate joins to the ring's vctrl while en is high and pulls to vss while en is
       low
   * - vbp
     - analog input
     - gate of the PMOS starving device, from the bias branch of the cell that places the
       tile
   * - ip, in
     - input
     - the two sides' inputs
   * - op, on
     - output
     - op is ip inverted and on is in inverted, each one stage delay later
   * - en
     - input
     - low pulls op to vdd and cuts the floor leg; tie it to vdd where the stage is not held
   * - enb
     - input
     - high pulls on to vss; tie it to vss where the stage is not held

Circuit
-------

Both sides and both latch inverters share the two starved rails, sn and sp, so the latch
can never overpower a starved stage. The NMOS starving device is driven by vctrl and the
PMOS one by vbp. A long-channel NMOS, the floor leg, sits beside the NMOS starving device
and keeps the stage running at vctrl = 0.3 V. Its gate is on en, which is vdd for every
stage that is not held, so en low also cuts the floor of the held stage.

Every output carries one NMOS and one PMOS switch. Only the PMOS switch on op (gate en)
and the NMOS switch on on (gate enb) can turn on; the other two have their gates on vss
and vdd and only give both outputs the same drains.

The sizes are the ``vco_stage`` section of ``designs/pd.json``:

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - inverter, each side
     - 3.02/0.15, 4
     - 5.04/0.15, 4
   * - latch inverter, each side
     - 0.84/0.15, 2
     - 1.47/0.15, 2
   * - starving device
     - 40/0.15, 20
     - 60/0.15, 30
   * - floor leg
     - 1.6/1.0, 1
     -
   * - enable switch, each output
     - 0.42/0.15, 1
     - 0.84/0.15, 1
   * - dummy, two of each
     - 0.755/0.15, 1
     - 1.26/0.15, 1

No finger is wider than 2 um, because every gate is contacted at one end only.

Layout
------

The tile is one row of devices between two second-metal channels. Along the row, from the
left:

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - starving devices
     - well and substrate tap; the PMOS starving device over the NMOS one, each on a gate
       of its own; the floor leg; well and substrate tap
   * - core
     - dummy, the inverters in the order A B B A, the latch in two strips (LA LB and
       LB LA), dummy, the switches on op and on, well and substrate tap; PMOS over NMOS
       with shared gates

The channel under the row holds, from the bottom up, the vss rail, vctrl, enb, en and sn;
the one over it sp, vbp and the vdd rail. The starving devices stand beside the core
rather than over and under it, so sn and sp are each one second-metal track along the
row from the starving drains to the core's sources, and nothing but the two channels lies
between the core and the cells over and under the tile. The taps between the starving
devices and the core keep every diffusion within the kit's latch-up distance of a tap.

Each output has its own second-metal track over the core only, op two heights above on,
one on each side of the middle of the six heights over the core, so that the two outputs
never run side by side and reach their tracks through columns of the same length. The
band over the core is the height of the core's strips, grown evenly where it needs room
for six heights. The inputs are first-metal columns at the left edge of the inverter
strip, the end of the core next to the starving devices, where the ring's links reach
them. No finger is wider than 2 um, so the starving devices, in 2 um fingers, set the
height of both strips and the core's shorter fingers hang from the gate lanes in the
middle of the row.

The enable switches were first sized, before en low cut the ring's starving bias, so that
en low held op at vdd and on near vss against the stage at vctrl_lo at every corner
(``hold``) and broke the static state of a ring started with en high (``restart``): with
0.5/2.0 um switches the held node drifted by 85 mV at fs_hot, and with 1.0/2.0 um six
corners did not restart, so they were 2.0/4.0 um. With the bias cut they fight no biased
stage (``doc/ring_vco.rst``, section Circuit), and they are now the kit's smallest,
0.42/0.84 um. Every ring node carries one of each, so the smaller drains made the ring 5%
faster and its current at 1 GHz 3% lower at every corner in the sign-off run, and the
tile 0.85 um narrower and 0.8 um lower, since the switches had set the depth of the NMOS
strip. The current that the ring draws with en low fell by 24% to 41% with them
(``doc/ring_vco.rst``, section Start-up). At the slow corners the ring now comes to rest
about 2 ns after en falls, against under 1.5 ns before.

vss, vctrl, vbp and both vdd tracks run the full width of the tile, so tiles placed side by
side, or mirrored, join them. Every port is labelled on metal. The tile is 34.9 um by
10.9 um (382 um2 in the area figure of the sign-off run of ``doc/ring_vco.rst``), against
15.9 um by 18.55 um (295 um2) with the starving devices over and under the core: the
starving devices, 2 um high in 30 and 20 fingers, now lie along the row.

The inverters and the latch were resized for this tile's wiring on the extracted ring
(``doc/ring_vco.rst``, section Sizing): the inverters are at 0.63 of the widths of the
earlier tile (4.8/8.0 um) and the latch at half (1.68/3.0 um), its NMOS at the kit's
0.42 um a finger, and the dummies are a finger of the inverters. The starving devices, the
floor leg and the switches kept their sizes.

Extracted alone, the tile puts 6.31 fF of wiring on op and 6.06 fF on on
(``python3 studies/wiring/run.py`` at commit 08fe359), 4% apart; at the earlier widths it
was 7.80 fF and 7.87 fF. With op's track at the top of the band and on's three heights
below, as on the earlier tile, they were 8.02 fF and 7.81 fF, and at 0.7 of the widths
7.26 fF and 6.58 fF, so the tracks now stand one each side of the band's middle (runs of
this work).

The latch stays in two strips. One strip LA LB LB LA would make the earlier tile 0.9 um
narrower and the ring faster, but it gives on both end regions of the strip and op only
the shared middle one, so op and on would carry unequal drain junctions and wiring (8.0 fF
and 8.6 fF alone, in an extraction of this work). In two strips each output owns one end
region of each.

Other finger counts
-------------------

The delay line's stage will be this tile at half the fingers: every multi-finger device
keeps its width per finger and has half its fingers, and single-finger devices are halved
down to the kit's 0.42 um. The generator draws it from the same code, with one rule for
the inverters and the latch alike. Halves of several fingers stand in one strip X Y Y X,
where every drain region lies inside a half, as the inverters do here. Halves of one
finger stand in two strips, X Y and Y X, as the latch does here, because one strip X Y Y X
would give one side both end regions and the other only the shared middle one. A device of
one finger cannot be halved and stands whole, in one strip X Y, where each side owns one
end region. Where the inverters stand in two strips, two second-metal tracks over the
core, at the lowest and highest band heights, join the gates of each side. At half the
fingers the inverters (two fingers a side) stand in two strips and the latch (one finger a
side) in one.

``tests/test_layout.py`` builds the tile from such a table, made from ``designs/pd.json``,
and checks its pins against its ports and every drawn gate against the table; one run of
this work found that tile clean in DRC and LVS (25.9 um by 10.9 um). ``ring_vco`` refuses a
tile whose inverters stand in two strips, because its links land on one gate column a
side and run at the heights of those two tracks; a test checks that it does. The line step
signs the half tile off as a cell of its own and measures what the single-finger drains do
to the stage.

Sign-off
--------

``signoff run signoff/pd.toml`` checks the tile as a cell of its own: DRC (KLayout deck
and Magic), LVS against ``build/netlist/vco_stage.spice`` and extraction with wire and
contact resistance. The tile's figures as a stage are those of the ring, in
``doc/ring_vco.rst``.
