# ring_supply, attempt 6: the starving devices beside the core, and the core resized

The stage tile was redrawn with its starving devices beside the core instead of over and
under it (`doc/vco_stage.rst`, section Layout). The ring stands in two rows of two tiles on
one shared vss rail, the cores meeting in the middle, with two blends over each upper core
and two under each lower one, so that every drop crosses only the tile's channel
(`doc/ring_vco.rst`, section Layout). The blends and their loads are those of attempt 5:
three whole blends, five dummies and 9.6 fF on each of the six outputs.

The ring nodes now carry 15.5 fF to 16.4 fF of wiring (`python3 studies/wiring/run.py`),
against 20.4 fF to 22.8 fF in attempt 5. At the earlier sizes the new tile read 17.3 fF to
18.6 fF, fmax 1.309 GHz at ss_hot and 1.464 mA at the 1 GHz point at ff_hot on the scale
study's deck (`studies/scale/results.md`). The core was then resized for the new wiring
(`doc/ring_vco.rst`, section Sizing, with every set tried): inverters 3.02/5.04 um in
place of 4.8/8.0 um, latch 0.84/1.47 um in place of 1.68/3.0 um, and the dummies a finger
of the inverters. The starving devices (40/60 um), the floor leg and the enable switches
kept their sizes. A weaker latch was the larger lever: it fights each edge less, so it
raised fmax and cut the current together.

`signoff run signoff/pd.toml` at commit 08fe359 gave ring_supply at the 1 GHz point:

| Corner | Attempt 5 (mA) | Attempt 6 (mA) | Change |
|---|---|---|---|
| tt | 1.429 | 1.108 | -22.4% |
| tt_cold | 1.416 | 1.097 | -22.5% |
| tt_hot | 1.472 | 1.135 | -22.9% |
| ss_cold | 1.393 | 1.066 | -23.5% |
| ss_hot | 1.436 | 1.097 | -23.6% |
| ff_cold | 1.456 | 1.129 | -22.5% |
| ff_hot | 1.522 | 1.178 | -22.6% |
| sf_cold | 1.408 | 1.093 | -22.4% |
| sf_hot | 1.468 | 1.134 | -22.8% |
| fs_cold | 1.421 | 1.096 | -22.9% |
| fs_hot | 1.479 | 1.129 | -23.7% |

The same run gave vco_high 1.167 GHz at ss_hot, the lowest, against the 1.15 GHz aimed at
and the row's 1.1 GHz; vco_low, restart and hold are met at all eleven corners
(`doc/ring_vco.rst`, section Figures).

Out of reach with this tile. The current at ff_hot is 1.178 mA against 1.0 mA. The rest of
the gap is the wiring that `doc/ring_vco.rst`, section Wiring, shows out of reach with this
tile and ring (about 10 fF a node before any link or drop), and the blends' contention
(attempt 5). A faster ring for the same current would need less wiring per node than a
core's width of link and a tile's height of drops allow, or fewer loads on each node than
the macro's blends.
