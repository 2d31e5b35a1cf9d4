AND-OR gate
===========

``ao22`` gives y = (a1 and a2) or (b1 and b2). It is an AND-OR-INVERT gate followed by an
inverter, and it makes the detector's signals A, B and C, so that all three pass through
one kind of cell of one depth. B and C are XOR gates, with data and data_d1_b on one pair
and data_b and data_d1 on the other (and the same for data_d1 and data_d2). A is an AND
gate of b3 and b4 inverted, with the second pair tied off: b1 to vss and b2 to vdd. That
tie-off leaves one PMOS of the second pair on, as in an XOR gate, so that x, the output of
the AND-OR-INVERT stage, rises through two PMOS in series as it does in B and C.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and 0 V
   * - a1, b1
     - input
     - next to x in the NMOS stacks
   * - a2, b2
     - input
     - next to vss in the NMOS stacks
   * - y
     - output
     - (a1 and a2) or (b1 and b2)

Sizes
-----

The sizes are the ``ao22`` section of ``designs/pd.json``:

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS W/L (um), nf
     - PMOS W/L (um), nf
   * - AND-OR-INVERT, four of each
     - 1.26/0.15, 1
     - 2.0/0.15, 1
   * - output inverter
     - 1.68/0.15, 2
     - 3.36/0.15, 2

The output inverter drives two AND inputs (``doc/and2.rst``) with edges sharp enough that
a 45 ps overlap of A with B or C still reaches the pin. The input devices set the load on
every blend output. On the extraction at tt an input takes 4.6 fF to 5.0 fF, so two
inputs take 9.6 fF (``studies/load/ao22_input.sp``), against 6.4 fF that the plan
estimated from a schematic inverter of 0.84/1.68 um. With the driver's 3.8 fF every output
of a whole blend carries 13.4 fF, the ``cload`` of ``benches/vco.sp`` and of
``delay-window phases``.

The width of A
--------------

A is high from the rise of b3 to the rise of b4, so that both of its edges carry the same
blend skew (design review, finding 26). Its gate is an ``ao22`` with b4 inverted by
``inverter`` on a1, next to x, and b3 on a2, next to vss. b1 is tied to vss and b2 to vdd.
``studies/a_width/run.py`` runs the extracted ``ring_vco`` with the extracted gates on its
outputs at the 1 GHz point of each corner. ck4 passes through a second ``ao22`` wired as a
buffer (ckd), a stage of the depth of A's gate, and every blend output carries two ao22
inputs and one driver input. The table is from ``studies/a_width/results.md``, run at
commit 35a106c. The last column is the delay from the rise of b4 to the fall of its
inverse.

.. list-table::
   :header-rows: 1

   * - Corner
     - T0/2 (ps)
     - centre of A after ckd (ps)
     - centre of A's input edges after ck4 (ps)
     - inverter delay (ps)
   * - tt
     - 91.5
     - +36.8
     - +25.3
     - 31.9
   * - tt_cold
     - 94.4
     - +39.8
     - +24.6
     - 31.9
   * - tt_hot
     - 83.4
     - +28.3
     - +27.1
     - 32.9
   * - ss_cold
     - 93.7
     - +40.6
     - +30.2
     - 37.9
   * - ss_hot
     - 71.5
     - +17.9
     - +31.0
     - 39.0
   * - ff_cold
     - 92.7
     - +38.7
     - +23.3
     - 27.0
   * - ff_hot
     - 86.4
     - +33.0
     - +26.7
     - 28.4
   * - sf_cold
     - 97.5
     - +43.0
     - +22.0
     - 26.0
   * - sf_hot
     - 86.6
     - +31.6
     - +24.2
     - 26.5
   * - fs_cold
     - 91.1
     - +36.0
     - +27.1
     - 37.7
   * - fs_hot
     - 78.7
     - +22.7
     - +29.2
     - 39.8

T0/2 is 71.5 ps to 97.5 ps, over the 66 ps of the a_width row at every corner, so the
plan's range of 42 ps to 66 ps is not met. The rises of b3 and b4 are 126 ps to 129 ps
apart. The inverter adds 26 ps to 40 ps to the end of A, and the end then passes the
pull-up of x through two PMOS in series, which is slower than the pull-down that starts A.
A is about as short as the gate's own delay (from the rise of b3 to the rise of A takes
117 ps to 168 ps), so its width follows the gate's rise and fall delays closely. The sizes
that narrow A narrow it most at the hot corners, where the pull-down of x from the slow
edge of b3 is slowest. On one set T0/2 fell to 13.4 ps at ss_hot while the cold corners
still read over 66 ps, and on another A vanished. Across the size sets tried the hot and
cold corners stay 25 ps or more apart, more than the 24 ps of the range. Taking b3 on the
input next to vss narrowed A by 9 ps to 16 ps against b3 next to x on the ideal-phase runs
of the study. Tying the second pair both low narrowed it by 14 ps to 34 ps more on the
ring, but to 37.4 ps at ss_hot, under the 42 ps that the window margin needs, and it would
give A a faster pull-up than B and C have. The attempts are in
``studies/a_width/results.md``.

The inverter's delay cannot be matched inside A's gate, because both of A's edges are
rising blend edges, so one of its two inputs must pass an inversion that the other does
not. It shifts the centre of A late by half its delay. The centre of A's input edges lies
22.0 ps to 31.0 ps after the rise of ck4. Of that, 8.3 ps to 12.4 ps remains without the
inverter, because an interpolating blend is slower than the joined blend of ck4. A blend
with a stronger PMOS would move b3 and b4 earlier against ck4, but a half PMOS of 1.5 um
took fmax at ss_hot from 1.167 GHz to 1.115 GHz, so the blend was kept at 1.0 um. The
inverter's delay can stand only if the macro matches it on the data side, with the same
inverter in every data input of the XOR gates, and the remaining blend offset then uses
most of the pin offset's 12 ps. The rows a_width and pin_offset stay open
(``signoff/pending``), to be read by the window and pdchar benches on the macro.

The centre of A after ckd reads differently from the centre of its input edges, by half
the difference of the gate's fall and rise delays. In lock the edges of B and C pass the
same pull-up and pull-down of the same cell, so that difference cancels, and the centre of
the input edges is the figure that sets the lock point.

Layout
------

The static gates, ``ao22``, ``and2``, ``driver`` and ``inverter``, share one frame, so
that they abut in a row on common rails. Every cell is one row of PMOS over NMOS between a
vss rail at the bottom and a vdd rail at the top, each 0.8 um wide, and 7.74 um tall. The
row is deep enough for the widest finger of any of the four cells, with room for two
second-metal tracks over each strip. The inputs are first-metal pins on their gate
columns, clear of every track, so that a via from above can land on each. The output and
the inner nets run on second-metal tracks over the strips or between them.

The ao22 row holds a tap, the a pair, the b pair and the output inverter, 7.1 um wide. In
each pair the devices of input 2 stand at the rail end of the NMOS strip and those of
input 1 at the x end, so that every x terminal of the NMOS strips lies beside the
inverter. The cell is signed off on its own in ``signoff/pd.toml`` (DRC, LVS and
extraction). ``tests/test_gates.py`` runs its truth table and that of ``and2`` on the
schematic at tt, and checks that the table fails on a copy whose two pull-down branches
are swapped (``tests/cases/ao22_swapped_pulldown.patch``).
