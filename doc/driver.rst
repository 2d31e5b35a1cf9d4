Output driver
=============

``driver`` buffers clk, dout, up and dn to their pins. It is two inverters, so it keeps
polarity, sized for 20 fF on the pin. Its input inverter is as small as one AO22 input,
because every output of a whole blend carries one driver input, used or dummy. clk and
dout leave the macro through identical drivers, and so do up and dn.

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
     - the signal to buffer
   * - y
     - output
     - a, driving the pin

Sizes
-----

The sizes are the ``driver`` section of ``designs/pd.json``:

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - input inverter
     - 0.84/0.15, 1
     - 1.68/0.15, 1
   * - output inverter
     - 1.68/0.15, 2
     - 3.36/0.15, 2

The input capacitance of the drawn driver is 3.8 fF on its extraction at tt, with 20 fF on
y (``studies/load/driver_input.sp``). The output inverter was first 2.52/5.04 um with
four fingers. The sizes that pass a 45 ps overlap at every corner (``doc/and2.rst``) have
the smaller output inverter together with a wider NAND in the AND gate. The runs did not
separate the driver's share from the NAND's.

Supply current
--------------

``tests/test_gates.py`` runs the schematic driver at tt with a 1 GHz square wave on a and
20 fF on y, and compares its mean supply current with (20 fF + C) x vdd x f. C is the
driver's own switched capacitance, the output inverter's gate and both stages' drain
junction and overlap, from the kit's model parameters. The two agree within 10%.

Layout
------

The cell stands on the frame that the static gates share (``doc/ao22.rst``). Its row
holds a tap, the input inverter and the two-finger output inverter. The cell is signed off
on its own in ``signoff/pd.toml`` (DRC, LVS and extraction).
