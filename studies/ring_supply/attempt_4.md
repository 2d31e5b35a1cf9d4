# ring_supply, attempt 4: the redrawn tile, and what this structure can reach

The tile's latch was redrawn as one strip (LA LB LB LA) and the blend's inputs reordered
(a b, latch, an bn), so that no drop to a blend runs beside its complement's. At the
signed-off sizes (stage inverters 4.8/8.0 um, latch 1.68/3.0 um, starving devices
40/60 um, enable switches 2.0/4.0 um, minimum blends) the ring nodes carry 21.9 to
23.6 fF of wiring (`python3 studies/wiring/run.py`), against 23.3 to 24.5 fF in attempt 3.

`signoff run signoff/pd.toml` gave vco_high 1.221 GHz at ss_hot, the lowest, and
ring_supply from 1.788 mA (ss_cold) to 1.981 mA (ff_hot) at 1 GHz over the eleven corners
(doc/ring_vco.rst, section Figures).

The core was then scaled on the extraction (`python3 studies/scale/run.py 0.65 0.8 1.0`,
`studies/scale/results.md`), each factor laid out and extracted as the sign-off does:

| Core factor | Tile op, on alone (fF) | Ring node wiring (fF) | fmax at ss_cold (GHz) | fmax at ss_hot (GHz) | Current at 1 GHz at ff_hot (mA) |
|---|---|---|---|---|---|
| 0.65 | 7.0, 6.7 | 19.5 to 21.3 | 1.015 | 1.018 | 1.741 |
| 0.8 | 7.1, 7.3 | 20.3 to 22.1 | 1.119 | 1.119 | 1.843 |
| 1 | 8.0, 8.6 | 21.9 to 23.6 | 1.224 | 1.223 | 1.982 |

Current falls much more slowly than the widths, because most of each node's load does not
scale with them: its wiring, the link and the drops to the blends, and the four blend
inputs. At 0.8 of the widths fmax is 1.119 GHz, within 2% of the 1.1 GHz row, and the current
at ff_hot has fallen by 7%. At factor 1 the study agrees with the sign-off run within
0.3% in fmax and 0.1% in current.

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
`half`) at ff_hot. Meeting 1.0 mA needs a plan change:
a current limit that counts the blend loads, lighter loads on the blend outputs, or fewer
blend inputs on each node.
