# ring_supply, attempt 3: the signed-off ring

The stage was sized for vco_high on the extracted ring: stage inverters 4.8/8.0 um, latch
1.68/3.0 um, starving devices 40/60 um, enable switches 2.0/4.0 um, minimum blends. The
layout puts about 23 fF of wiring on every ring node (`python3 studies/wiring/run.py`,
doc/ring_vco.rst, section Wiring).

`signoff run signoff/pd.toml` gave vco_high 1.128 GHz at ss_cold, the lowest, and
ring_supply from 1.911 mA (ss_cold) to 2.078 mA (ff_hot) at 1 GHz over the eleven
corners (doc/ring_vco.rst, section Figures).

Missed by a factor of about two. The blends take about half of the 1.0 mA by themselves,
and the ring core needs its drive for vco_high on nodes of about 23 fF of wiring, twice the
plan's 10 fF.
