# Studies

A study is a simulation whose results a document quotes but which no sign-off row
checks, so it stays outside CI. Its deck is kept here or in the package, and every run
writes its decks and logs under `build/`, which is never committed. The decks are run by
`delay_window.decks`, which gives each corner its own folder with the corner's `.lib`,
`.temp` and `.param` lines after the title, and one ngspice thread a run.

| Study | What it runs | Command | Results |
|---|---|---|---|
| Start-up | `studies/startup/startup_en_high.sp` on the schematic ring with en tied high: a vdd ramp of 1 ns and of 50 ns, and a start from the static state with small and large kicks on p0 and a 3 ns low pulse on en, each at vctrl = 0.3 V, 0.9 V and 1.5 V | `python3 studies/startup/run.py tt ss_hot ff_cold` | `doc/ring_vco.rst`, section Start-up |
| Phase spacing | `src/delay_window/templates/phases.spice.j2` on the extracted ring with 9.6 fF on each of its six outputs: short runs that search the vctrl for 1 GHz from vctrl_lo and vctrl_hi, then one run there that reads the spacing of the ring nodes and the edges of b3, b0, b4, b7 and ck4 after the rising edge of node 0 | `delay-window phases pd --corners tt,ss_hot,ff_cold,sf_cold,fs_hot` | `doc/ring_vco.rst`, section Phase spacing |
| Sizing | `studies/sizing/ring_points.sp` on the schematic ring of five size sets (`first_guess`, `compact`, `half`, `weak_blend` and `signed_off`, as overrides of `designs/pd.json`) with 8 fF (or `--node-cap`) on every ring node, 4 fF on every sn and sp net and 60 ohm at the source of each starving device in place of the layout, and with the blends and their dummies on their own supply vddb. It reads the frequency, the current of vdd and vddb and the high times of b0 and ck0 at fixed vctrl from 0.3 V to 1.5 V, with 9.6 fF on each of the six outputs. Each point is read from 14 ns to 22 ns (the 0.3 V point to 46 ns), after the bias has settled, over every rising crossing, and a point with fewer than three crossings or a frequency that drifts by more than 0.1% across its window fails | `python3 studies/sizing/run.py --node-cap 16 --sets signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot`, on the sizes of the tile with its starving devices beside the core; `results_22fF.md` came from the same command with `--node-cap 22` on the earlier core (inverters 4.8/8.0 um, latch 1.68/3.0 um); the earlier files came from `python3 studies/sizing/run.py --sets first_guess,compact,signed_off tt ss_hot ff_cold ff_hot` and `python3 studies/sizing/run.py --node-cap 10 --sets half,weak_blend,signed_off tt ss_hot ff_cold ff_hot sf_cold fs_hot` on the ring with eight whole blends and 6.4 fF on sixteen outputs, read from 6 ns | `studies/sizing/results_16fF.md`, and the earlier `studies/sizing/results_22fF.md`, `studies/sizing/results.md` and `studies/sizing/results_10fF.md`, quoted in `doc/ring_vco.rst` and in the attempts of `studies/ring_supply/` |
| Scale | `studies/scale/ring_at.sp` on the extracted ring with some of the tile's widths scaled by each factor (all of inverters, latch, starving devices and switches unless `--roles` names some): each factor is laid out and extracted in its own folder as the sign-off does, then run at vctrl_hi at ss_cold and ss_hot and at six vctrl points at ff_hot, with 9.6 fF on each of the ring's six outputs | `python3 studies/scale/run.py 1.0 0.9 0.8 0.75 0.7 0.6`; `python3 studies/scale/run.py 0.6 0.65 0.7 0.75 --roles stage_n stage_p latch_n latch_p --out results_core.md`, both from the earlier core (inverters 4.8/8.0 um, latch 1.68/3.0 um); then, from the core at 0.7, `python3 studies/scale/run.py 0.7 0.85 --roles latch_n latch_p --out results_latch.md`, and from that with the latch at 0.84/1.47 um, `python3 studies/scale/run.py 0.8 0.9 --roles stage_n stage_p --out results_stage.md` | `studies/scale/results.md`, `results_core.md`, `results_latch.md` and `results_stage.md`, each set with its widths in `doc/ring_vco.rst`, section Sizing, quoted in `doc/ring_vco.rst` and in `studies/ring_supply/attempt_6.md`; `studies/scale/results_stacked_tile.md` is the earlier tile's, with eight whole blends and 6.4 fF on all sixteen outputs |
| Wiring | `signoff extract signoff/pd.toml vco_stage blend blend_dummy ring_vco`, then the sum of the parasitic capacitors on each ring node and over the whole ring (`delay_window.wiring`), and each node's wiring in parts: its stage's output and the next stage's input in the tile extracted alone, the blend inputs it drives in their cells alone, and the rest | `python3 studies/wiring/run.py` | `doc/ring_vco.rst`, section Wiring |
| Crossings | `benches/vco.sp` on the extracted ring at corners outside the specification: `signoff sim studies/crossings/pd_crossings.toml vco` at tt, ss_cold at 1.62 V, ff at 100 C and 1.62 V, and ss_hot and ff_cold with the kit's high and low res and cap keys; and, because those keys leave the extracted wiring as it is, the deck on copies of the extraction with every resistor and capacitor scaled (ss_hot with R x 1.63 and C x 1.19, ff_cold with R x 0.38 and C x 0.81) | `python3 studies/crossings/run.py` | `studies/crossings/results.md`, quoted in `doc/ring_vco.rst`, section Crossings |
| AO22 load | `studies/load/ao22_input.sp`: the charge that each input of the extracted `ao22` draws over a full edge at tt, with the other inputs wired as for A and 14 fF on its output; 4.6 fF to 5.0 fF an input, 9.6 fF for two | `signoff extract signoff/pd.toml ao22`, then `ngspice -b studies/load/ao22_input.sp` (see its first lines) | the `cload` comment of `benches/vco.sp`, and `doc/ao22.rst` |
| Driver load | `studies/load/driver_input.sp`: the same for the input of the extracted `driver` with 20 fF on its output, 3.8 fF; with two AO22 inputs it sets the 13.4 fF on every ring output | `signoff extract signoff/pd.toml driver`, then `ngspice -b studies/load/driver_input.sp` | the `cload` comment of `benches/vco.sp`, and `doc/driver.rst` |
| Width of A | `studies/a_width/run.py`: the extracted `ring_vco` with the extracted gates on its outputs, A made by an `ao22` from b3 and b4 through `inverter`, ck4 through an `ao22` wired as a buffer, and every blend output loaded by two `ao22` inputs and one `driver` input. At each corner it searches the vctrl for 1 GHz as the phases study does and reads the edges of b3, b4, ck4, b4 inverted, A and the buffered ck4 after the rising edge of node 0. `--ideal EDGE` puts three extracted blends on ideal phases with edges of EDGE ps in place of the ring, which takes seconds, for trying sizes | `python3 studies/a_width/run.py --gates extracted --construction b3_at_vss` and the eleven corners, after `signoff extract signoff/pd.toml ring_vco ao22 and2 driver inverter` | `studies/a_width/results.md`, quoted in `doc/ao22.rst` |
| Lock pulse | `studies/lock_pulse/run.py`: A, B and C from three `ao22` gates wired as buffers, the up and dn `and2` gates and their drivers into 20 fF, on the extracted cells. The overlap of A with C (dn) and of B with A (up) is swept in 10 ps steps and read at the and2 inputs; it prints the pin's peak at 45 ps and the least overlap whose pulse reaches vdd/2 | `python3 studies/lock_pulse/run.py --gates extracted` and the eleven corners | `studies/lock_pulse/results.md`, quoted in `doc/and2.rst` |

The start-up study first runs `delay-window layout pd` and includes every netlist of
`build/netlist/` in its deck. It prints the `case` lines of each corner, and it fails if
a corner did not finish all nine cases. The log of each corner is in
`build/startup/CORNER/run.log`.

The phase spacing runs `signoff extract signoff/pd.toml ring_vco` first and prints two
tables: the vctrl, frequency and worst node spacing of each corner, and the edge times of
the outputs after the rising edge of node 0, followed by every spacing in units of T/8. A
corner whose search does not end within 0.5% of 1 GHz fails. The log of each corner is in
`build/phases/CORNER/run.log`.

You can run a study at any corner of `signoff/pd.limits.toml`. A run that stops with an
error names the deck and its log.
