# ring_supply, attempt 5: whole blends only where the detector takes its signals

The macro reads only b0 with b4, b3 with b7 and ck0 with ck4. The other five blend cells
of the ring (J2, J3, J4, I1 and I2) became `blend_dummy`: the blend's eight input devices
at their places in the blend's layout, each with its drain and source on its own rail, so
that every ring node keeps its gate load and its drops. Each of the six remaining outputs
is loaded as in the macro, by two AO22 inputs and one driver input, 9.6 fF
(`studies/load/ao22_input.sp`, `studies/load/driver_input.sp`), against 6.4 fF on each of
sixteen outputs in attempt 4. The core is unchanged (stage inverters 4.8/8.0 um, latch
1.68/3.0 um, starving devices 40/60 um, enable switches 0.42/0.84 um).

`signoff run signoff/pd.toml` gave ring_supply from 1.393 mA (ss_cold) to 1.522 mA
(ff_hot) at 1 GHz over the eleven corners, against 1.759 mA to 1.966 mA with eight whole
blends, 21 to 23% less. vco_high is 1.245 GHz at ss_hot, the lowest (1.237 GHz before).
The ring nodes carry 20.4 to 22.8 fF of wiring (`python3 studies/wiring/run.py`).

On the schematic with 22 fF standing in for the wiring of every node and the blends and
dummies on a supply of their own (`python3 studies/sizing/run.py --node-cap 22 --sets
signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot`, `studies/sizing/results_22fF.md`),
the three whole blends draw 0.221 mA (ss_hot) to 0.275 mA (ff_hot) at the 1 GHz point and
the rest of the ring 0.985 mA to 1.074 mA, 1.209 mA to 1.349 mA in all. The plan's run with
eight whole blends and 6.4 fF on sixteen outputs had the blends at 0.46 to 0.59 mA. By hand,
six outputs each charging 9.6 fF, 0.7 fF of their own drains and 2.3 fF of the latch at
1.8 V and 1 GHz draw 0.136 mA; the schematic reads 0.232 mA at tt. The difference is
contention: a one-off run at tt (deck not kept) with each blend cell on its own supply read 64 uA for the
joined blend (45 uA by hand) and 168 uA for the two interpolating ones (91 uA by hand),
and with the six loads removed still 23 uA and 93 uA. The halves of an interpolator fight
for T/8 on every edge, and the slow ring edges keep both devices of a half inverter on
while they pass its threshold. `tests/test_studies.py` holds the hand comparison as a
listed miss.

Out of reach with this tile. The plan's projection for this ring, 1.97 mA scaled by the
schematic's 1.295/1.658, was about 1.54 mA at ff_hot, which the sign-off run meets within
1%. The rest of the current is the core driving about 22 fF of wiring on each node, which
the next tile, with its starving devices beside the core and about 12 fF a node, is drawn
to cut.
