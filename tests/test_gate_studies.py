"""The measurements of the A width and lock pulse studies"""

import pytest

from test_studies import study

a_width = study("a_width")
lock_pulse = study("lock_pulse")

# edge times in ps after the rising edge of node 0
EDGES = {"b3_rise": 60.0, "nb4_fall": 210.0, "ck4_rise": 120.0, "a_rise": 200.0, "a_fall": 330.0,
         "ckd_rise": 250.0}


def test_a_width_and_centres_by_hand():
    # A from 200 ps to 330 ps: 65 ps half width, centred at 265 ps, 15 ps after ckd; its
    # input edges at 60 ps and 210 ps are centred at 135 ps, 15 ps after ck4
    assert a_width.figures(EDGES) == pytest.approx((65.0, 15.0, 15.0))


def test_a_late_clock_gives_a_negative_centre():
    times = dict(EDGES, ckd_rise=280.0, ck4_rise=150.0)
    _, centre, inputs = a_width.figures(times)
    assert (centre, inputs) == pytest.approx((-15.0, -15.0))


@pytest.mark.parametrize("edge", ["a_rise", "a_fall", "nb4_fall"])
def test_a_missing_edge_fails(edge):
    with pytest.raises(SystemExit, match=edge):
        a_width.figures(dict(EDGES, **{edge: None}))


def test_an_a_that_falls_before_it_rises_fails():
    with pytest.raises(SystemExit, match="before it rises"):
        a_width.figures(dict(EDGES, a_fall=190.0))


def test_unknown_construction_fails():
    with pytest.raises(SystemExit, match="b3_at_x"):
        a_width.load("nosuch")


def test_the_constructions_differ_only_in_the_input_order_of_a():
    first, second = (a_width.load(name).splitlines() for name in ("b3_at_x", "b3_at_vss"))
    changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert changed == [("XA vdd 0 b3 nb4 0 vdd a ao22", "XA vdd 0 nb4 b3 0 vdd a ao22")]


def rows(points, case="dn"):
    return [(case, index, overlap, peak) for index, (overlap, peak) in enumerate(points)]


def test_least_overlap_interpolates_where_the_peak_passes_half_the_supply():
    # the peak rises from 0.5 V at 40 ps to 1.3 V at 50 ps: 0.9 V at 45 ps
    points = rows([(30.0, 0.1), (40.0, 0.5), (50.0, 1.3), (60.0, 1.7)])
    assert lock_pulse.least_overlap(points, "dn", 0.9) == pytest.approx(45.0)


def test_least_overlap_takes_its_own_case_in_either_order():
    dn = rows([(30.0, 0.1), (40.0, 0.5), (50.0, 1.3)], "dn")
    up = rows([(20.0, 0.5), (30.0, 1.3), (40.0, 1.7)], "up")
    assert lock_pulse.least_overlap(dn + up, "dn", 0.9) == pytest.approx(45.0)
    assert lock_pulse.least_overlap(up + dn, "up", 0.9) == pytest.approx(25.0)
    # the rows may come in any order of overlap
    assert lock_pulse.least_overlap(list(reversed(dn)), "dn", 0.9) == pytest.approx(45.0)


def test_least_overlap_fails_when_every_overlap_crosses_or_none_does():
    with pytest.raises(SystemExit, match="does not pass"):
        lock_pulse.least_overlap(rows([(30.0, 1.0), (40.0, 1.3)]), "dn", 0.9)
    with pytest.raises(SystemExit, match="does not pass"):
        lock_pulse.least_overlap(rows([(30.0, 0.1), (40.0, 0.5)]), "dn", 0.9)


def test_peak_at_45ps_is_interpolated_and_refuses_an_overlap_outside_the_sweep():
    points = rows([(40.0, 0.5), (50.0, 1.3)])
    assert lock_pulse.at(points, "dn") == pytest.approx(0.9)
    with pytest.raises(SystemExit, match="outside"):
        lock_pulse.at(rows([(50.0, 1.3), (60.0, 1.7)]), "dn")


def test_the_run_must_print_every_overlap_and_peak():
    found, _ = lock_pulse.events()
    text = "\n".join(f"ov{i} = 4.5e-11\npeak{i} = 1.2 at= 1e-9" for i in range(len(found)))
    assert len(lock_pulse.read(text, found)) == len(found)
    with pytest.raises(SystemExit, match="peak3"):
        lock_pulse.read(text.replace("peak3 =", "other ="), found)


def test_sources_hold_the_second_input_high_until_the_overlap_after_the_first_rises():
    found, stop = lock_pulse.events()
    sa, sb, sc = lock_pulse.sources(found, stop)
    points = lambda text: [(float(t[:-1]), v) for t, v in zip(text.split()[::2], text.split()[1::2])]
    for case, overlap, start in (found[0], found[5]):
        assert case == "dn"
        # A starts to rise at the event, and C, high before it, starts to fall overlap ps after
        a_rise = min(t for t, v in points(sa) if t >= start - 1e-9)
        c_fall = max(t for t, v in points(sc) if v == "{vdd}" and start - 0.9 < t < start + 0.5)
        assert a_rise == pytest.approx(start)
        assert c_fall - start == pytest.approx(overlap * 1e-3)
