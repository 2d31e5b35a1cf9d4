# delay-window

delay-window sizes, draws and signs off a 1 Gb/s clock-recovery front end on SKY130: the
stateless phase detector of Tang and Geiger ("Phase detector for PLL-based high-speed data
recovery", Electronics Letters, 2002) around a four-stage differential ring VCO, and a
ring-oscillator process monitor. This release holds the ring VCO `ring_vco`, drawn and
signed off on its own. The delay line, the detector logic, the macro `pd_vco` and the
monitor follow, and `signoff/pending` lists every part and figure that is still open.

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
| Python 3.11 or later | the `delay_window` package, with Jinja2, NumPy, klayout and pytest from PyPI |

These tools come with the machine image and are not installed by `make`. The `make
install` step stops with the name of any tool it cannot find. Only a run of `signoff run
signoff/pd.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF
OPEN` means that every failure is on the pending list.

## The command

| Command | What it does |
|---|---|
| `delay-window layout pd` | writes the netlist of every cell into build/netlist/ and its layout into build/gds/ |
| `delay-window phases pd` | extracts the ring with `signoff extract` and measures the spacing of its eight phases at the corners given by `--corners` |

Sizes come from `designs/pd.json`. The netlist is rendered from the Jinja2 template in
`src/delay_window/templates/`, and the layout generator reads that netlist, so both views
always hold the same devices.

## Sign-off

`signoff/pd.toml` includes the locked `signoff/pd.limits.toml` and names the cells, the
benches and the project's own rows. `signoff run signoff/pd.toml` runs DRC, LVS and
extraction on `ring_vco`, and then every bench on the extracted netlist at the eleven
corners. Each bench is a plain ngspice deck in `benches/`. The extraction keeps wire
and contact resistance as well as capacitance (`doc/ring_vco.rst`, section Wire
resistance).

| Bench | What it prints | CPU time, one run at ss_hot on the extracted ring |
|---|---|---|
| vco | fmin_ghz, fmax_ghz and kvco_spread from one transient: vctrl_lo held for 31 ns after en rises, then a staircase up to vctrl_hi | 90 s |
| hold | hold_swing_v, the output swing with en low at vctrl_lo, printed only if the ring runs once en rises | 30 s |
| restart | restart_ghz, the frequency after a 3 ns low pulse on en from the stuck state | 26 s |

The times are the user CPU time of ngspice on the ss_hot decks of the sign-off run of
this release, run again one after another while three other ngspice runs shared the
machine. Two runs of one deck differed by up to 40% in this work, so the times are
approximate. The vco bench is over the design review's budget of 60 s for one
run at ss_hot, which the resistance of the extraction costs, and this stays open in
`signoff/pending`.

Two study runs stay outside CI. `delay-window phases pd` measures the phase spacing of
the extracted ring, and `benches/startup_en_high.sh` runs the start-up study of the
schematic ring with en tied high. Their results are in `doc/ring_vco.rst`.

## Documents

| File | Contents |
|---|---|
| `doc/ring_vco.rst` | the ring VCO: ports, circuit, sizes, layout, figures, start-up |
| `doc/design_review.rst` | the findings of the design reviews and where each one is covered |
