Inverter
========

``inverter`` inverts b4 for A. A is high from the rise of b3 to the rise of b4, so its gate
takes b4 inverted, and the inverter's delay lengthens A (``doc/ao22.rst``, section The
width of A). The inverter is skewed toward a fast falling output: its NMOS is wide and its
PMOS narrow, so that its output falls early on the slow rising edge of the blend. Its
input has the gate area of one AO22 input, so that b4 carries the same load as b3.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and 0 V
   * - a
     - input
     - b4
   * - y
     - output
     - a inverted

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - inverter
     - 2.0/0.15, 1
     - 1.26/0.15, 1

The cell stands on the frame that the static gates share (``doc/ao22.rst``), 2.5 um wide,
and is signed off on its own in ``signoff/pd.toml`` (DRC, LVS and extraction).
