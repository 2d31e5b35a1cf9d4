# Lock pulse on the extracted gates

Command, from the project root after `delay-window layout pd` and
`signoff extract signoff/pd.toml ao22 and2 driver inverter`, on the sizes of
`designs/pd.json` at commit 35a106c:

    python3 studies/lock_pulse/run.py tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot --gates extracted

The overlaps are read between the vdd/2 crossings at the and2 inputs. The least overlap is
interpolated between the two sweep steps, 10 ps apart at the sources, on either side of
the peak's crossing of vdd/2. The design review asks for a pulse at 45 ps.

| Corner | overlaps read (ps) | dn: peak at 45 ps (V) | up: peak at 45 ps (V) | dn: least overlap to cross (ps) | up: least overlap to cross (ps) |
|---|---|---|---|---|---|
| tt | -50 to 151 | 1.796 | 1.823 | 36.2 | 36.4 |
| tt_cold | -46 to 156 | 1.799 | 1.815 | 36.1 | 32.8 |
| tt_hot | -60 to 141 | 1.772 | 1.801 | 36.3 | 33.8 |
| ss_cold | -34 to 168 | 1.244 | 1.353 | 43.1 | 40.5 |
| ss_hot | -53 to 149 | 1.344 | 1.736 | 41.2 | 36.9 |
| ff_cold | -55 to 146 | 1.826 | 1.826 | 30.9 | 32.3 |
| ff_hot | -65 to 136 | 1.801 | 1.801 | 31.1 | 32.5 |
| sf_cold | -36 to 166 | 1.841 | 1.839 | 30.7 | 32.7 |
| sf_hot | -54 to 148 | 1.810 | 1.817 | 32.1 | 31.9 |
| fs_cold | -54 to 147 | 1.406 | 1.744 | 41.7 | 35.0 |
| fs_hot | -65 to 136 | 1.500 | 1.661 | 41.2 | 35.2 |
