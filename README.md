# delay-window

delay-window sizes, draws and signs off a 1 Gb/s clock-recovery front end on SKY130: the
stateless phase detector of Tang and Geiger ("Phase detector for PLL-based high-speed data
recovery", Electronics Letters, 2002) around a four-stage differential ring VCO, and a
ring-oscillator process monitor. This release holds the ring VCO `ring_vco`, built from
four instances of the stage tile `vco_stage`, three instances of the blend cell `blend`
and five of its input-only dummy `blend_dummy`, and the detector's static gates `ao22`,
`and2`, `driver` and `inverter`, each drawn and signed off as a cell of its own. The delay
line, the macro `pd_vco` with the detector's wiring and the monitor follow, and
`signoff/pending` lists every part and figure that is still open.

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind:

```
make run     # installs the package and writes every netlist and layout into build/
make test    # installs, builds every layout and netlist, runs pytest and signoff
```

`make test` is what CI runs (`.ci/run`). It ends with `signoff/pending`, the list of open
items.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench over the corners |
| ngspice 45 | benches and the start-up study |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| SKY130 kit under `$PDK_ROOT` | models, DRC decks and technology files |
| Python 3.11 or later | the `delay_window` package, with Jinja2, klayout and pytest from PyPI |

These tools come with the machine image and are not installed by `make`. The `make
install` step stops with the name of any tool it cannot find. Only a run of `signoff run
signoff/pd.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF
OPEN` means that every failure is on the pending list.

## The command

| Command | What it does |
|---|---|
| `delay-window layout pd` | writes the netlist of every cell into build/netlist/ and its layout into build/gds/ |
| `delay-window phases pd` | extracts the ring with `signoff extract`, finds the vctrl at which it runs at 1 GHz at each corner given by `--corners`, and measures there the spacing of its ring nodes and the edges of b3, b0, b4, b7 and ck4 after the rising edge of node 0 |

Sizes come from `designs/pd.json`, one section for each cell. Every cell is a module in
`src/delay_window/cells/` with a Jinja2 netlist template of the same name in
`src/delay_window/templates/`, and `delay-window layout pd` walks the cell registry in
`src/delay_window/cells/__init__.py`. Each layout generator reads its cell's netlist, so
both views always hold the same devices, and a cell that contains others places them as
instances.

## Sign-off

`signoff/pd.toml` includes the locked `signoff/pd.limits.toml` and names the cells, the
benches and the project's own rows. `signoff run signoff/pd.toml` runs DRC, LVS and
extraction on `vco_stage`, `blend`, `blend_dummy`, `ring_vco`, `ao22`, `and2`, `driver` and
`inverter`, and then every bench on the extracted ring at the eleven corners. Each bench
is a plain ngspice deck in `benches/`, and every output of the ring carries 13.4 fF, the
input capacitance of two drawn AO22 inputs and one drawn driver input on their extraction
(`studies/load/`). The
extraction keeps wire and contact resistance as well as capacitance.

| Bench | What it prints | CPU time, one run at ss_hot on the extracted ring |
|---|---|---|
| vco | from one transient: restart_ghz, the frequency after a 3 ns low pulse on en from the stuck state, in which switches on the ring nodes hold the ring until en first falls; fmax_ghz and fmin_ghz at vctrl_hi and vctrl_lo; kvco_spread and ring_idd_ma, period by period on a ramp of vctrl from 0.6 V to 1.12 V at 25 mV/ns; and hold_swing_v, the larger output swing with en low at vctrl_hi and at vctrl_lo | 65 s and 67 s |

The time is the user CPU time of `signoff sim signoff/pd.toml vco --corner ss_hot`,
extraction included, in two runs at once on an otherwise idle machine at commit 08fe359;
the plan's budget is 80 s. The extraction keeps 4,245 resistors for 426 devices. The deck takes 25 ps as its step
limit, which reads the ring's frequency 0.4% below a 5 ps limit and takes half the time
of 10 ps. Before this release the vco, hold and restart benches were three decks that
took 280 s, 83 s and 88 s, each loading the models once, and the spec check of the
sign-off run took 751 s on eight cores; it now takes 168 s on four.

Studies that a document quotes stay outside CI, with their decks in `studies/` and their
commands in `studies/README.md`.

## Documents

| File | Contents |
|---|---|
| `doc/ring_vco.rst` | the ring VCO: ports, circuit, sizes, layout, figures, crossings, wiring, sizing, current, start-up |
| `doc/vco_stage.rst` | the stage tile: ports, circuit, sizes, layout, other finger counts |
| `doc/blend.rst` | the blend cell: ports, sizes, layout |
| `doc/blend_dummy.rst` | the blend's input-only dummy: ports, sizes, layout |
| `doc/ao22.rst` | the AND-OR gate: ports, sizes, input load, the width of A, the gates' shared frame |
| `doc/and2.rst` | the AND gate of up and dn: ports, sizes, short overlaps, layout |
| `doc/driver.rst` | the output driver: ports, sizes, input load, supply current, layout |
| `doc/inverter.rst` | the inverter of b4 for A: ports, sizes, layout |
| `studies/README.md` | the studies outside CI and where their results are recorded |
| `doc/design_review.rst` | the findings of the design reviews and where each one is covered |
