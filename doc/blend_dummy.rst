Blend input dummy
=================

``blend_dummy`` stands in the ring for a blend cell whose outputs the macro does not use.
It holds the blend's eight input devices, at the places they take in the blend's layout,
and nothing else. Each device has its gate on its input and its drain, source and body on
its own rail, so a ring node sees the same gate load, overlap and wiring as at a whole
blend, while the dummy draws no current and has no output that switches.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and 0 V
   * - a, b, an, bn
     - input
     - the blend's inputs, each the gate of one NMOS and one PMOS

The devices take their sizes from the ``blend`` section of ``designs/pd.json``
(0.42/0.15 um NMOS and 1.0/0.15 um PMOS), so a change to the blend changes the dummy with
it, and the size table rejects a ``blend_dummy`` section of its own.

The layout is the blend's row with the latch left out and its room kept: the cell has the
blend's outline, rails and track heights, and its input pins stand exactly where the
blend's do. A ring placing either cell at one position therefore draws the same drops to
it. The tests check both, and that the dummy's devices match the blend's input devices in
W, L and fingers.

The drains sit on the rails because a dummy whose drains were left floating couples each
input to the others through the gate overlap and the floating drain. The plan (delay-window
architecture, section The PD/VCO macro) records a schematic run of the ring with such
dummies that spaced the nodes within 0.6% of T/8, against 0.16% with the drains on their
rails.

The cell is signed off on its own in ``signoff/pd.toml`` (DRC, LVS and extraction).
