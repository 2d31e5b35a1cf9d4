Design review
=============

This table follows the ten findings of the design review of the PD/VCO plan, the cases of
the second review and the findings of the review of the plan change that this release
acts on. Each row gives the failing case, its severity, the fix in the design, and the
test or run that covers it in this repository. Only the ring VCO ``ring_vco`` and its
cells ``vco_stage`` and ``blend`` are built so far, so rows whose part is not built say so
and point to the pending row that keeps them open.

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
     - One transient per bench, a vctrl staircase in the vco bench, budgets timed at
       ss_hot on the extracted netlist.
     - The vco bench timed at ss_hot on the extracted ring (README, bench table). It
       takes 280 s of CPU with wire and contact resistance, over the plan's 90 s budget,
       and this is open in the reason of ``release1:cell:pd_vco``.
   * - 9
     - Lock pulses of 62.5 ps can be clipped.
     - Risk to spo at the slow corners.
     - up and dn gates sized to pass the overlap at ss_hot.
     - Not built. Open under ``release1:cell:pd_logic``.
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

Cases of the second review
--------------------------

These cases were found by reading the plan, and each was checked by the shortest run
that shows it where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 50

   * - Case
     - Failing case
     - State
     - Fix and cover
   * - 1
     - data_d1 never leaves the macro, so a user cannot retime data against clk.
     - Not built.
     - The macro must bring data_d1 out through a path and driver matched to clk, with
       equal dummy loads on the other taps, and data must be measured against clk at
       the pins. The rule stands in the reason of ``release1:cell:pd_vco``.
   * - 2
     - A detector with a dead zone, or with silent outputs at sf and fs, passes every
       row.
     - Not built.
     - pdchar must give no monotonic_ui unless up and dn both cross vdd/2 at the lock
       phase and up minus dn falls strictly through lock, at every corner. The rule
       stands in the reason of ``pd:spec:monotonic``.
   * - 3
     - clk_int is one AO22 delay later than the data_d1 point it is compared with, so
       the phase error starts at minus one gate delay.
     - Not built.
     - clk_int must have the depth of data_d1 at the XOR inputs, for example a
       joined-input blend alone, and the remaining offset joins the joint budget. The
       rule stands in the reason of ``release1:cell:pd_logic``.
   * - 4
     - With en tied high while vdd ramps, the ring can settle with stages 1 and 3 low
       and stages 2 and 4 high, and never start.
     - Held for the ring; fixed as the review suggested.
     - The state is a true equilibrium of the ring at vctrl of 0.9 V and 1.5 V
       (``studies/startup/startup_en_high.sp``). The port table of ``doc/ring_vco.rst`` states
       that en must stay low until vdd has settled. The project's own rows
       ``restart`` (a 3 ns low pulse on en restarts the ring from the stuck state) and
       ``hold`` (en low stops the ring at vctrl_lo) run at every corner in
       ``signoff/pd.toml``.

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
   * - 20
     - The final loads of the ring nodes came only with the macro, so the ring and the
       line would have been signed off and trimmed on lighter nodes.
     - vco_high and line_tracking fail once the macro is assembled.
     - ``ring_vco`` carries its final blends: the joined blends give ck0 to ck7 and the
       interpolating blends b0 to b7, each a ``blend`` cell with its latch, and every
       bench loads each of the sixteen outputs with 6.4 fF, the load of two AO22 inputs.
     - vco_high and ring_supply of ``signoff run signoff/pd.toml`` on the extracted ring
       at all eleven corners. vco_high is met. ring_supply is not: it stands on
       ``signoff/pending`` with its four attempts in ``signoff/pd.toml``. line_tracking
       follows with the delay line (``release1:cell:delay_line``).
