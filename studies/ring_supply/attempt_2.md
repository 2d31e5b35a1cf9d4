# ring_supply, attempt 2: smaller stage and minimum blends

The blends were taken to the kit's minimum (halves 0.42/0.84 um, latch 0.42/0.84 um), the
stage to 2.1/3.4 um with a 0.84/1.36 um latch and the starving devices to 16/32 um, the
set that drew least of four tried on the schematic.

On the schematic as in attempt 1 (`python3 studies/sizing/run.py`, set `compact`, in
`studies/sizing/results.md`) the ring drew 0.984 mA at tt, 0.963 mA at ss_hot, 1.026 mA at
ff_cold and 1.113 mA at ff_hot at 1 GHz. The blends drew 0.46 to 0.58 mA of it: two
half inverters of one interpolator fight while their inputs differ, and each output
charges its 6.4 fF load and its own drains every period.

Extracted from its layout, a stage of 1.8/4.0 um with 16/32 um starving devices reached
only 0.75 GHz at ss_hot at vctrl_hi (a run of this work at fixed vctrl on
`signoff extract`, deck not kept), so vco_high failed.

Missed at the hot and fast corners even on the schematic, where the node wiring is a third
of the layout's.
