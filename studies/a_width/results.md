# Width and centre of A on the extraction

Command, from the project root after `delay-window layout pd` and
`signoff extract signoff/pd.toml ring_vco ao22 and2 driver inverter`, on the sizes of
`designs/pd.json` at commit 35a106c:

    python3 studies/a_width/run.py tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot --gates extracted --construction b3_at_vss --tag final

A is `ao22` with the inverted b4 on a1 (next to x), b3 on a2 (next to vss), b1 on vss and
b2 on vdd; b4 is inverted by `inverter`. ckd is ck4 through an `ao22` with ck4 on a1, a2
and b2 on vdd and b1 on vss. Every edge is in ps after the rising edge of ring node 0, at
the vctrl where the ring runs within 0.1% of 1 GHz. The last two columns are arithmetic
on the others: the inverter's delay from the rise of b4 to the fall of its output, and
the centre of the rises of b3 and b4 after the rise of ck4.

| Corner | f (GHz) | b3 rise | b4 rise | ck4 rise | b4 inverted, fall | A rise | A fall | ckd rise | x fall | x rise | T0/2 | centre of A - ckd | centre of A's input edges - ck4 | inverter delay | (b3 + b4)/2 - ck4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0004 | 75.1 | 202.6 | 129.5 | 234.5 | 211.7 | 394.7 | 266.5 | 159.3 | 335.6 | 91.5 | +36.8 | +25.3 | 31.9 | +9.3 |
| tt_cold | 1.0004 | 75.0 | 202.0 | 129.9 | 233.9 | 209.1 | 397.9 | 263.7 | 156.1 | 339.4 | 94.4 | +39.8 | +24.6 | 31.9 | +8.6 |
| tt_hot | 1.0004 | 75.0 | 203.4 | 128.5 | 236.3 | 218.2 | 385.0 | 273.3 | 167.9 | 324.6 | 83.4 | +28.3 | +27.1 | 32.9 | +10.7 |
| ss_cold | 1.0012 | 78.3 | 204.5 | 130.1 | 242.4 | 234.7 | 422.1 | 287.8 | 171.7 | 355.5 | 93.7 | +40.6 | +30.2 | 37.9 | +11.3 |
| ss_hot | 1.0009 | 76.9 | 203.8 | 128.8 | 242.8 | 245.2 | 388.2 | 298.8 | 184.4 | 328.7 | 71.5 | +17.9 | +31.0 | 39.0 | +11.6 |
| ff_cold | 1.0004 | 76.1 | 203.6 | 130.1 | 230.6 | 193.0 | 378.4 | 247.0 | 147.3 | 329.2 | 92.7 | +38.7 | +23.3 | 27.0 | +9.8 |
| ff_hot | 1.0004 | 77.9 | 206.0 | 129.5 | 234.4 | 202.0 | 374.9 | 255.4 | 158.5 | 321.3 | 86.4 | +33.0 | +26.7 | 28.4 | +12.4 |
| sf_cold | 1.0005 | 77.2 | 202.8 | 130.9 | 228.8 | 206.1 | 401.1 | 260.6 | 147.8 | 350.4 | 97.5 | +43.0 | +22.0 | 26.0 | +9.1 |
| sf_hot | 1.0003 | 78.0 | 205.5 | 130.8 | 232.0 | 213.7 | 387.0 | 268.8 | 158.8 | 334.9 | 86.6 | +31.6 | +24.2 | 26.5 | +10.9 |
| fs_cold | 1.0004 | 71.2 | 199.2 | 126.9 | 236.9 | 212.5 | 394.6 | 267.6 | 163.7 | 328.5 | 91.1 | +36.0 | +27.1 | 37.7 | +8.3 |
| fs_hot | 1.0004 | 70.2 | 198.9 | 125.3 | 238.7 | 222.6 | 380.1 | 278.6 | 176.5 | 312.6 | 78.7 | +22.7 | +29.2 | 39.8 | +9.3 |

T0/2 is 71.5 ps to 97.5 ps, over the a_width row's 66 ps at every corner. The centre of
A's input edges lies 22.0 ps to 31.0 ps after the rise of ck4.

## Attempts

The sizes were chosen on `--ideal 200`, three extracted blends on ideal ring phases with
200 ps edges in place of the ring, which runs in seconds a corner. With the inverter at
2.0/0.52 um the proxy read T0/2 5 ps to 16 ps lower than the ring reads above with the
inverter at 2.0/1.26 um, most at the hot corners, and the centre of A's input edges from
0.8 ps higher to 6.2 ps lower. A few of the size sets, with the and2 and driver of `designs/pd.json`
unless named, and the inverter at 2.0/0.52 um:

| ao22 a-o-i NMOS, PMOS (um) | ao22 output inverter (um) | construction | T0/2 on the proxy, tt, ss_hot, ff_cold, fs_hot, sf_cold (ps) |
|---|---|---|---|
| 0.84, 1.68 | 0.84/1.68 | b3_at_x, and2 of 2.52/0.84 um NAND | 70.3, 13.4, 77.4, 40.7, 79.2 |
| 1.05, 1.68 | 1.26/1.68 | b3_at_x, same and2 | 79.8, 54.5, 82.6, 61.7, 87.0 |
| 1.05, 1.68 | 1.26/1.68 | b3_at_vss, same and2 | 70.2, 44.0, 73.9, 52.7, 76.6 |
| 1.05, 1.68 | 1.26/1.68 | b3_at_vss | 63.9, 29.4, 69.1, 44.3, 69.3 |
| 1.26, 1.68 | 1.68/3.36 (two fingers) | b3_at_vss | 94.1, 75.4, 94.9, 78.5, 102.1 |
| 1.26, 2.0 | 1.68/3.36 (two fingers) | b3_at_vss | 84.7, 55.2, 87.3, 65.9, 92.4 |
| 1.26, 2.52 (two fingers) | 1.68/3.36 (two fingers) | b3_at_x | no A at one corner or more |

Wider a-o-i PMOS or a lighter output inverter narrow A, but they narrow it most at the hot
corners, where the pull-down of x from the slow rising edge of b3 is slowest, until A
vanishes there. The sizes in `designs/pd.json` are the narrowest set tried whose A
stays at every corner and whose AND gates still pass a 45 ps overlap at every corner
(`studies/lock_pulse/results.md`). The lighter output inverters, 1.26/1.68 um and
1.68/2.52 um, failed that overlap at ss_cold, by 4 ps and by 0.3 ps.

The second pair tied both low leaves both of its PMOS on, so x rises faster at the end of
A. On the ring at six corners (`--construction b3_at_vss_pair_low --near final`):

| Corner | T0/2 | centre of A - ckd | centre of A's input edges - ck4 |
|---|---|---|---|
| tt | 75.0 | +28.4 | +25.2 |
| tt_cold | 78.2 | +31.1 | +24.6 |
| tt_hot | 64.8 | +20.0 | +27.0 |
| ss_cold | 72.9 | +28.1 | +30.2 |
| ss_hot | 37.4 | +1.5 | +31.0 |
| ff_cold | 79.1 | +31.9 | +23.2 |

It narrows A by 14 ps to 34 ps, most at ss_hot, where T0/2 falls to 37.4 ps, under the
42 ps that the window margin needs. It also makes x rise faster in A than in an XOR gate,
whose second pair stands one input low and one high, so the edges of A and of B and C
would no longer pass the same kind of pull-up.

A blend with a half PMOS of 1.5 um in place of 1.0 um moved the centre of A's input edges
6.5 ps earlier on the proxy with schematic blends. On the extracted ring at ss_hot
(`signoff sim signoff/pd.toml vco --corner ss_hot` on a copy of the project with that
size) fmax fell from 1.167 GHz to 1.115 GHz, 1.4% over the vco_high limit, so the blend
was kept.
