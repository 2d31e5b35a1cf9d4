Blend cell
==========

``blend`` is the cell through which every ring phase and every line tap reaches the
detector. It holds two phase interpolators with complementary inputs and a weak latch
between their outputs: y is the blend of a and b, and yn the blend of an and bn, each
inverted. Each interpolator is two half-size inverters with joined outputs. Where both
inputs of an interpolator take one node (a joined blend), the cell is a buffer that
inverts. The latch keeps a rising and a falling output crossing together, so that the
output edges do not follow the rise and fall skew of one inverter at the skewed corners.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and 0 V
   * - a, b
     - input
     - the inputs blended into y
   * - an, bn
     - input
     - the inputs blended into yn, the complements of a and b in use
   * - y, yn
     - output
     - the blends, inverted

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - half inverter, four
     - 0.42/0.15, 1
     - 1.0/0.15, 1
   * - latch inverter, two
     - 0.42/0.15, 1
     - 0.84/0.15, 1

The cell is one row, PMOS over NMOS, with a tap at the left and the items a, b, latch,
an, bn, each inverter on its own gate so that a via from above can land on every input's
gate column. The halves of y sit at the left and those of yn at the right, so that no
input stands beside its complement: in the ring a node and its complement swing against
each other, and two drops side by side would couple them. Each output's track then spans
only its own halves and the latch. The outputs run on second-metal tracks over the row;
the inputs are first-metal gate columns on the upper gate lane. The cell is 8.3 um by
5.2 um.

The cell is signed off on its own in ``signoff/pd.toml`` (DRC, LVS and extraction). How
``ring_vco`` places and loads its three blends and the five input-only dummies
(``doc/blend_dummy.rst``) that stand where no output is used is in ``doc/ring_vco.rst``.
