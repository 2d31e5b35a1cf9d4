Design review
=============

These tables follow the twenty-seven findings of the three reviews of the PD/VCO plan: the
design review, the second review and the review of the plan change. Each row gives the failing case, its severity, the fix in the design, and the
test or run that covers it in this repository. Only the ring VCO ``ring_vco`` with its
cells ``vco_stage``, ``blend`` and ``blend_dummy``, and the detector's gates ``ao22``,
``and2``, ``driver`` and ``inverter`` are built so far, so rows whose part is not built say
so and point to the pending row that keeps them open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate delays set the lock point: the XOR delay moves data_d1 off the centre of A.
     - Blocks spo and spo_mc.
     - Blends of adjacent phases form CLK_lead and /CLK_lag, and every path to the up and
       dn gates has the same depth. CLK is taken at clk_int.
     - Not built. The detector logic and the spo bench are open under
       ``release1:cell:pd_logic`` and ``pd:spec:spo``.
   * - 2
     - The PMOS starving devices had no floor current, so the ring stalls at vctrl_lo.
     - Blocks vco_low.
     - A long-channel NMOS with its gate at vdd sits beside every NMOS starving device
       and beside the bias-branch NMOS (``S1NF`` to ``S4NF`` and ``BF`` in the netlist).
       The vco bench holds vctrl_lo for at least ten cycles of the floor frequency.
     - Rows vco_low and vco_high of ``signoff run signoff/pd.toml`` on the extracted ring
       at all eleven corners. A stalled ring prints no fmin_ghz, which fails the row.
   * - 3
     - The two delay cells were loaded and wired unequally.
     - Likely to fail window_high and monotonic.
     - Interleave 1 8 7 2 6 3 4 5, dummy stage 9, dummy XOR input, trim on the extracted
       line.
     - Not built. The delay line is open under ``release1:cell:delay_line``.
   * - 4
     - up and dn had the wrong sense for a VCO of positive gain.
     - Defeats the macro in any loop.
     - up = A AND B, dn = A AND C, checked by a closed loop.
     - Not built. The ring's gain is positive (fmax_ghz above fmin_ghz at every corner),
       which the fix relies on. The spo bench is open under ``pd:spec:spo``.
   * - 5
     - The run-of-8-bits window caught a normal pulse.
     - Blocks cid.
     - Data at the lock phase, the window opens at 2 Tdelay + T, widest pulse as time
       above vdd/2.
     - Not built. Open under ``pd:spec:cid``.
   * - 6
     - A fit linear in frequency misses the monitor's 1% row.
     - Likely to fail tc_fit.
     - The linear form is applied to the period.
     - Not built. Open under ``procmon:spec:tc_fit``.
   * - 7
     - The monotonic samples were out of step with the stimulus.
     - Would fail monotonic on a healthy circuit.
     - One sample per transition at its own measured phase.
     - Not built. Open under ``pd:spec:monotonic``.
   * - 8
     - The CI compute budget did not close.
     - Blocks the CI time limit.
     - One transient per bench, a vctrl staircase or ramp in the vco bench, budgets timed
       at ss_hot on the extracted netlist.
     - The vco deck timed at ss_hot on the extracted ring (README, bench table): 70 s and
       84 s of CPU in two runs with wire and contact resistance, against the plan's 90 s
       budget, for restart, the tuning curve and hold in one transient (finding 16).
   * - 9
     - Lock pulses of 62.5 ps can be clipped.
     - Risk to spo at the slow corners.
     - up and dn gates sized to pass the overlap at ss_hot.
     - In part. ``and2`` and ``driver`` pass a 45 ps overlap of their inputs to a pin with
       20 fF at every corner on their extraction (``doc/and2.rst``,
       ``studies/lock_pulse/results.md``). Their wiring in the macro is open under
       ``release1:cell:pd_logic``.
   * - 10
     - Unequal loads and mixed edge directions move the phases.
     - Likely to fail monotonic at the skewed cold corner.
     - Every ring node carries the same devices: the next stage, its own latch, one NMOS
       and one PMOS switch drain, the half inputs of two interpolating blends and one
       joined blend, with the same drain junctions. The tiles sit in a row in the order
       1 4 2 3 with alternate tiles mirrored, so every link spans two tile widths; each
       node has one drop to the blend row over the tiles and two to the row under them,
       and no drop runs beside the drop of its complement.
     - ``tests/test_netlist.py`` checks on the flattened netlist that every ring node
       has the same gates and drains. The spacing of the extracted ring's phases and the
       wiring of each node are recorded in ``doc/ring_vco.rst`` (sections Phase spacing
       and Wiring). The high time of the blend outputs departs from half a period by up
       to 0.28 T/8 in the sizing study, so A must start and end on edges of one
       direction (section High time of the blend outputs); the rule stands in the reason
       of ``release1:cell:pd_logic``. Open for the detector's budget.

Findings of the second review
-----------------------------

These findings were made by reading the plan. Each was checked by the shortest run that
shows it, where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - data_d1 never leaves the macro, so a user cannot retime data against clk: din's
       edge lies a converter, five stages and a blend before data_d1.
     - The recovered clock has no data aligned to it.
     - A dout port carries data_d1 through a joined blend and a driver identical to those
       of clk, and the phase error is measured at the pins.
     - Not built. The rule stands in the reason of ``release1:cell:pd_vco``; the spo rows
       at the pins and the pin_offset row come with the macro and the pdchar bench.
   * - 12
     - A detector with a dead zone, or with silent outputs at sf and fs, passes every
       row.
     - A broken detector passes sign-off.
     - pdchar gives no monotonic_ui unless up and dn both cross vdd/2 at the lock phase and
       up minus dn falls strictly through lock, and prints lock_pulse_ps.
     - Not built. The rule stands in the reason of ``pd:spec:monotonic``; the lock_pulse
       row comes with the pdchar bench.
   * - 13
     - clk_int is one AO22 delay later than the data_d1 point it is compared with, so
       the phase error starts at minus one gate delay.
     - spo and monotonic fail by construction.
     - clk_int is a joined blend of a ring node and dout_int a joined blend of the
       data_d1 tap, so both leave the core at the depth of data_d1 at the XOR inputs.
     - Not built. The rule stands in the reason of ``release1:cell:pd_logic``. The joined
       blends ck0 to ck7 exist on ``ring_vco`` with the load of two AO22 inputs.
   * - 14
     - With en tied high while vdd ramps, the ring can settle with stages 1 and 3 low
       and stages 2 and 4 high, and never start.
     - A chip may never start.
     - en must stay low until vdd has settled, as the port table of ``doc/ring_vco.rst``
       says, and a 3 ns low pulse restarts the ring. en low cuts the starving bias, so the
       enable switches hold the ring at every vctrl up to vctrl_hi.
     - The state is a true equilibrium of the ring at vctrl of 0.9 V and 1.5 V
       (``studies/startup/startup_en_high.sp``). The vco deck starts the ring in that
       state, held by switches of the bench until en first falls, and reads
       ``restart`` after the pulse; it also reads ``hold`` with en low at vctrl_hi and at
       vctrl_lo. Both rows are met at all eleven corners on the extracted ring.

Findings of the review of the plan change
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The joint budget had no room for the offset at the pins: every part met its own
       target while the monotonic reach came to 396.5 ps against 400 ps.
     - monotonic fails at a skewed corner.
     - The 90 ps are split into T0/2 of 66 ps or less, a line error of 12 ps or less and
       a pin offset of 12 ps or less, each a row at every corner. The blends are
       complementary pairs with a weak latch, and each A blend gets a dummy AO22 input.
     - In part. The blends with their latch are built and signed off in ``ring_vco``. The
       a_width, line_tracking and pin_offset rows come with the window bench, the delay
       line and the pdchar bench (``release1:cell:delay_line``, ``pd:spec:monotonic``).
       The phase spacing of the extracted ring, which counts against T0, is recorded in
       ``doc/ring_vco.rst``.
   * - 16
     - The CI compute budget did not close once the hold and restart benches were added
       with their own model loads.
     - CI over its 60 minutes on a small machine.
     - hold and restart are further parts of the one transient of the vco deck, which
       loads the models once, and each bench's time at ss, 100 C goes into the README.
     - ``benches/vco.sp`` reads restart, the tuning curve and hold in one run; its time at
       ss_hot on the extracted ring is in the README's bench table, and ``.ci/run`` is
       timed on a clean clone on eight cores and pinned to two (``doc/ring_vco.rst``,
       section Bench time).
   * - 17
     - The line's current budget was below what its ten tiles draw.
     - The rule that a part over budget is mended first would stall the line for
       nothing.
     - The line's budget is 0.85 mA and the logic's 0.45 mA, which keeps the macro at
       2.0 mA.
     - Not built. The line_supply and macro_supply rows come with the delay line and the
       macro (``release1:cell:delay_line``, ``release1:cell:pd_vco``).
   * - 18
     - The lock-pulse sizing used the nominal pulse, so gates sized for 62.5 ps clip the
       43 ps overlap of a short T0 and an off-lock sample.
     - lock_pulse and monotonic fail on a healthy detector at a skewed corner.
     - The up and dn gates and drivers pass a 45 ps overlap at every corner.
     - In part. On their extraction the least overlap that reaches the pin is 30.7 ps to
       43.1 ps over the eleven corners (``doc/and2.rst``). The lock_pulse row comes with
       the pdchar bench (``pd:spec:lock_pulse``).
   * - 19
     - clk took the wrong edge: a joined blend of node 0 rises on the falling edge of
       node 0.
     - The pin offset fails by half a period.
     - clk_int is the joined blend of node 4, ck4, which rises with node 0, and the
       drivers keep polarity.
     - In part. ``ring_vco`` gives ck4 as the joined blend of node 4
       (``tests/test_netlist.py`` checks the blends' inputs); the drivers and the
       pin_offset row come with the macro and the pdchar bench.
   * - 20
     - The final loads of the ring nodes came only with the macro, so the ring and the
       line would have been signed off and trimmed on lighter nodes.
     - vco_high and line_tracking fail once the macro is assembled.
     - ``ring_vco`` carries its final blends: whole ``blend`` cells with their latch where
       the macro takes ck0, ck4, b0, b3, b4 and b7, and ``blend_dummy`` at the other five
       positions (finding 21). Every bench loads each of the six outputs with 13.4 fF,
       the extracted input capacitance of two drawn AO22 inputs and one drawn driver
       input.
     - vco_high and ring_supply of ``signoff run signoff/pd.toml`` on the extracted ring
       at all eleven corners. vco_high is met. ring_supply is not: it stands on
       ``signoff/pending`` with its six attempts in ``signoff/pd.toml``. line_tracking
       follows with the delay line (``release1:cell:delay_line``).
   * - 21
     - Five of the ring's eight blend cells switched for nothing: their outputs charged
       their loads every period and their interpolators fought on every edge.
     - ring_supply, macro_supply and the supply row carry about 0.3 mA for no function.
     - The five unused cells are ``blend_dummy``: the blend's input devices at their places,
       with drain and source on their rails.
     - ring_supply of ``signoff run signoff/pd.toml``, recorded as attempt 5 in
       ``studies/ring_supply/``: 1.393 mA to 1.522 mA against 1.759 mA to 1.966 mA with
       eight whole blends, still over 1.0 mA. The node spacing of ``delay-window phases
       pd`` at 1 GHz and the tests of ``tests/test_cells.py``, which check that every ring
       node carries the same blend inputs.
   * - 22
     - A line of ring tiles draws more than the macro can carry: 1.09 mA to 1.22 mA on
       the schematic against a line budget of 0.85 mA.
     - line_supply fails at every corner and the supply row at the fast corners.
     - The line stage is the ring's tile with half the fingers and the same width per
       finger.
     - Not built. The line stage and its rows are open under ``release1:cell:delay_line``,
       ``pd:spec:line_supply`` and ``pd:spec:line_tracking``.
   * - 23
     - The current projection left out the line's tap blends, a second blend on every
       line node, a bias branch of the line's own and the converter.
     - The supply row fails at ff, 100 C, and line_supply at every corner.
     - dout_int comes from the data_d1 blend, the line runs on the ring's vn and vbp, and
       the ring's tile is redrawn for about 12 fF a node before the line is built.
     - In part. ``ring_vco`` brings vn and vbp out as ports. The tile is redrawn with its
       starving devices beside the core and the ring in two rows of two
       (``doc/vco_stage.rst``, ``doc/ring_vco.rst``): the nodes carry 15.5 fF to 16.4 fF
       of wiring, against 20.4 fF to 22.8 fF, and 12 fF is out of reach with this tile
       (``doc/ring_vco.rst``, section Wiring). With the core resized, ring_supply reads
       1.066 mA to 1.178 mA, 22% to 24% less (attempt 6). The line and the macro are open
       under ``release1:cell:delay_line``, ``release1:cell:pd_vco``,
       ``pd:spec:line_supply``, ``pd:spec:macro_supply`` and ``pd:spec:supply``.
   * - 24
     - The planned line was not the studied line: two joined blends on every line node
       and single-finger devices at ring size.
     - line_tracking and window_high fail until the stage is trimmed away from the
       studied point.
     - One joined blend a line node, single-finger devices halved down to 0.42 um, and
       the planned line run on the schematic at eleven corners before it is drawn.
     - Not built. Open under ``release1:cell:delay_line`` and ``pd:spec:line_tracking``.
   * - 25
     - A bias branch of the line's own moves Tdelay by 10 ps to 15 ps, one sigma, where
       lock cannot see it.
     - window_low and window_high fail on a few percent of parts at sf, 0 C.
     - The line runs on the ring's vn and vbp with MOS decoupling, and the spo bench
       prints the window margins over the mismatch samples.
     - In part. ``ring_vco`` brings vn and vbp out as ports. The rows window_mc_low and
       window_mc_high are written in ``signoff/pd.toml`` and open on ``signoff/pending``
       until the spo bench exists.
   * - 26
     - A from a rising and a falling blend edge was too wide and off centre.
     - a_width fails at ss, 100 C and fs, 100 C, pin_offset at fs, 100 C, and lock_pulse is
       at risk at sf, 0 C.
     - A starts on the rise of b3 and ends on the rise of b4, which needs b4 inverted.
     - In part. ``delay-window phases pd`` measured both constructions on the extracted
       ring at five corners (``doc/ring_vco.rst``, section Phase spacing): from the rise
       of b3 to the fall of b0, T0/2 reaches 81 ps; from the rise of b3 to the rise of b4
       it lies from 63.0 ps to 64.6 ps, with its centre 8.8 ps to 11.8 ps after the rise
       of ck4, on the tile with its starving devices beside the core. With the drawn
       gates, A from the rise of b3 to the rise of b4 through ``inverter`` reads T0/2 of
       71.5 ps to 97.5 ps on the extraction at all eleven corners, and the centre of its
       input edges lies 22.0 ps to 31.0 ps after the rise of ck4 (``doc/ao22.rst``,
       section The width of A). Both miss, and stay open under ``pd:spec:a_width``,
       ``pd:spec:pin_offset`` and ``release1:cell:pd_logic``.
   * - 27
     - The bench budgets did not add up to the compute limit.
     - The compute limit and the 60 minutes of CI on two cores fail once the macro's
       benches run.
     - Budgets of 80, 50, 50, 90 and 40 s, and en raised as soon as vdd settles.
     - In part. The vco deck takes 54 s to 56 s at ss_hot on the extracted ring (README,
       section Sign-off). The other benches are not built.
