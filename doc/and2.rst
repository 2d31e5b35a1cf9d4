AND gate
========

``and2`` makes the detector's up and dn pulses: up is A AND B and dn is A AND C. The macro
holds two identical instances. The cell is a NAND gate followed by an inverter, and both
stages are skewed toward the pulse's leading edge: the NAND's series NMOS are wide and its
PMOS narrow, so that the gate output falls while the inputs are still rising, and the
inverter's PMOS is wide and its NMOS narrow, so that y rises early and falls late. A
short overlap of the inputs therefore still makes a pulse at the pin.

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
     - next to the NAND output in the NMOS stack; each pulse should start on this input
   * - b
     - input
     - next to vss in the NMOS stack; each pulse should end on this input
   * - y
     - output
     - a AND b

In the macro, A enters the dn gate on a and the up gate on b, while B enters the up gate on
a and C the dn gate on b. Both pulses then start on the input next to the NAND output,
which switches faster than the one next to vss, and end on the input next to vss.

Sizes
-----

The sizes are the ``and2`` section of ``designs/pd.json``:

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - NAND, two of each
     - 4.0/0.15, 2
     - 0.84/0.15, 2
   * - output inverter
     - 0.84/0.15, 2
     - 4.0/0.15, 2

Short overlaps
--------------

The design review asks that an overlap of 45 ps between A and B, or between A and C,
still crosses vdd/2 at the pin of the output driver with 20 fF, at every corner.
``studies/lock_pulse/run.py`` checks this on the extracted ``ao22``, ``and2`` and
``driver``. Three ao22 gates, wired as buffers and driven by edges of 60 ps, make A, B
and C. A drives both AND gates, and B and C each drive one and a dummy AND input, so that
all three carry two and2 inputs. The dn case raises A and drops C after it, and the up
case raises B and drops A after it. The overlap is swept in 10 ps steps and read between
the vdd/2 crossings at the and2 inputs. The table gives the least overlap whose pulse
reaches vdd/2 at the pin, interpolated between the steps.

On the extracted cells the least overlap that reaches the pin is 30.7 ps to 43.1 ps, so a
45 ps overlap passes at every corner, by 1.9 ps at ss_cold, where the dn case is the
narrowest (``studies/lock_pulse/results.md``, run at commit 35a106c). At 45 ps the pin's
peak is 1.24 V or more.

.. list-table::
   :header-rows: 1

   * - Corner
     - dn, least overlap (ps)
     - up, least overlap (ps)
   * - tt
     - 36.2
     - 36.4
   * - tt_cold
     - 36.1
     - 32.8
   * - tt_hot
     - 36.3
     - 33.8
   * - ss_cold
     - 43.1
     - 40.5
   * - ss_hot
     - 41.2
     - 36.9
   * - ff_cold
     - 30.9
     - 32.3
   * - ff_hot
     - 31.1
     - 32.5
   * - sf_cold
     - 30.7
     - 32.7
   * - sf_hot
     - 32.1
     - 31.9
   * - fs_cold
     - 41.7
     - 35.0
   * - fs_hot
     - 41.2
     - 35.2

The first sizes, a NAND of 0.84/0.84 um and an output inverter of 0.84/1.68 um, crossed
vdd/2 at tt on the schematic only for overlaps between 48 ps and 58 ps, and the schematic
reads these gates faster than their extraction, because the netlists from the templates
carry no drain junctions. A wide NAND NMOS was the lever. On the extraction at ss_cold,
with the AO22 output inverter at 1.68/3.36 um, a NAND NMOS of 2.52 um with the driver's
first output inverter of 2.52/5.04 um needed about 50 ps, 3.36 um with the present driver
45 ps, and 4.0 um with a 4.0 um PMOS in the AND gate's inverter 41 ps.

Layout
------

The cell stands on the frame that the static gates share (``doc/ao22.rst``), 5.9 um
wide. Its row holds a tap, the NAND devices with b at the vss end of the NMOS strip and a
at the x end, and the inverter. The cell is signed off on its own in ``signoff/pd.toml``
(DRC, LVS and extraction).
