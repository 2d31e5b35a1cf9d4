# ring_supply, attempt 4: blend inputs apart from their complements, and what this structure can reach

The blend's inputs were reordered (a b, latch, an bn, in place of a an, latch, b bn), so
that no drop to a blend runs beside the drop of its complement. At the signed-off sizes
(stage inverters 4.8/8.0 um, latch 1.68/3.0 um, starving devices 40/60 um, enable
switches 2.0/4.0 um, minimum blends) the ring nodes carry 22.7 to 24.4 fF of wiring
(`python3 studies/wiring/run.py`), against 23.3 to 24.5 fF in attempt 3.

`signoff run signoff/pd.toml` gave vco_high 1.191 GHz at ss_hot, the lowest (1.128 GHz in
attempt 3), and ring_supply from 1.823 mA (ss_cold) to 2.011 mA (ff_hot) at 1 GHz over the
eleven corners (doc/ring_vco.rst, section Figures).

The latch was also drawn as one strip, LA LB LB LA. With both changes (commit 66f810b),
`signoff run signoff/pd.toml` gave vco_high 1.221 GHz and ring_supply 1.788 mA to
1.981 mA, and the CI run of that commit the same within 0.1%, but the one strip
gives on both end regions and op only the shared middle one, so the two outputs of every
stage carry unequal loads (8.0 fF and 8.6 fF of wiring on the tile alone). The latch
stays in two strips.

The core was then scaled on the extraction (`python3 studies/scale/run.py 0.65 0.8 1.0`,
`studies/scale/results.md`), each factor laid out and extracted as the sign-off does:

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.65 | 7.6, 7.2 | 20.2 to 22.1 | 0.985 | 0.989 | 1.769 |
| 0.8 | 7.8, 7.9 | 21.1 to 22.8 | 1.091 | 1.092 | 1.869 |
| 1 | 8.8, 9.3 | 22.7 to 24.4 | 1.193 | 1.193 | 2.013 |

Current falls much more slowly than the widths, because most of each node's load does not
scale with them: its wiring, the link and the drops to the blends, and the four blend
inputs. At 0.8 of the widths the current at ff_hot has fallen by 7% and fmax, 1.091 GHz,
is already below the 1.1 GHz row. At factor 1 the study agrees with the sign-off run
within 0.2% in fmax and 0.1% in current.

On the schematic with 10 fF on every node, the plan's wiring limit
(`python3 studies/sizing/run.py --node-cap 10 --sets half,weak_blend,signed_off tt ss_hot
ff_cold ff_hot sf_cold fs_hot`, `studies/sizing/results_10fF.md`):

- half of the signed-off core with the signed-off blends (set `half`) draws 1.057 mA to
  1.221 mA over six corners, 1.221 mA at ff_hot, of which 0.593 mA in the blends;
- the least current found (set `weak_blend`: a weaker latch, the smallest switches and
  bias, and blends with 0.42 um PMOS halves and latch) draws 0.814 mA to 0.944 mA, but its
  blend outputs are high for 0.30 T/8 to 0.85 T/8 less than half a period, against -0.19
  to +0.19 T/8 for set `half`, and its fmin at vctrl_lo is 1.039 GHz at ff_cold, above
  the 0.9 GHz of vco_low.

Out of reach with this structure. The sixteen blend outputs alone draw 0.59 mA at ff_hot
with blends whose outputs stay near half high: each charges its 6.4 fF load every period
and the halves of an interpolator fight while their inputs differ. That leaves about
0.4 mA for a ring core whose nodes carry, besides their devices, at least the 10 fF of
the plan, which on the schematic takes 0.49 mA (set `weak_blend`) to 0.63 mA (set
`half`) at ff_hot. Meeting 1.0 mA needs a plan change: a current limit that counts the
blend loads, lighter loads on the blend outputs, or fewer blend inputs on each node.
