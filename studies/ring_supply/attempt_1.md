# ring_supply, attempt 1: half the previous ring's widths

The ring was first drawn with the core widths of the previous ring divided by two: stage
inverters 2.4/5.4 um, latch 1.0/2.28 um, starving devices 24/48 um, blend halves
0.5/1.2 um with a 0.42/1.0 um latch.

On its schematic, with 8 fF on every ring node, 4 fF on every sn and sp, 60 ohm at the
starving sources and 6.4 fF on every output (`python3 studies/sizing/run.py`, set
`first_guess`, in `studies/sizing/results.md`), the ring drew 1.188 mA at tt, 1.168 mA at
ss_hot, 1.237 mA at ff_cold and 1.354 mA at ff_hot at 1 GHz, of which 0.49 to 0.64 mA in
the blends. (These figures are from the table as rerun with the 2.0 um NMOS switch of
designs/pd.json, which this set does not override; the first run, with a 1.0 um switch,
gave 1.170 mA at tt.)

Extracted from its layout, the same sizes reached only 0.99 GHz at tt at vctrl_hi and
0.85 GHz at ss_hot (a run of this work at fixed vctrl on `signoff extract`, deck not kept),
so vco_high failed and the ring had no 1 GHz point at tt.

Missed by 19% at tt on the schematic with lighter wiring than the layout gave.
