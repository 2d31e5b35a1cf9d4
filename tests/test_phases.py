"""Ring phases at 1 GHz"""

import pytest

from delay_window import decks
from delay_window.cells import ring_vco
from delay_window.phases import (EDGES, MeasureError, edge_times, measure, read_run, render, spacing,
                                 tables, worst)

PERIOD = 1e-9
TREF = 10.025e-9

# hand edges in ps after the node 0 edge, as the ideal ring places them below
HAND = {"b3_rise": -27.5, "b0_fall": 92.5, "b4_rise": 112.5, "b7_fall": -17.5, "ck4_rise": 25.0}

CORNER = ".param vdd=1.8 vctrl_lo=0.3 vctrl_hi=1.5 rate=1e9"
RING = dict(f0=0.4e9, kv=1e9, kq=-0.25e9, skew3=0, lag_ck0="25p", lag_ck4="25p", lag_b0="30p",
            lag_b3="35p", lag_b4="50p", lag_b7="45p")


def log(nodes=None, edges=None, period=PERIOD, drop=(), extra=()):
    """A final run's figures as the deck prints them, edges in ps after TREF."""
    nodes = nodes or [TREF + j * period / 8 for j in range(8)]
    edges = dict(HAND, **(edges or {}))
    lines = ["vctrl_v = 1.035", "search_runs = 6", f"period = {period:.12E}", f"tref = {nodes[0]:.12E}"]
    lines += [f"p{j} = {nodes[j]:.12E}" for j in range(1, 8)]
    lines += [f"{name} = {TREF + 1e-12 * edges[name]:.12E}" for name, _, _ in EDGES]
    lines += list(extra)
    return "\n".join(line for line in lines if line.split(" =")[0] not in drop)


def even(start=TREF):
    return [start + j * PERIOD / 8 for j in range(8)]


# spacing

def test_even_phases_are_one_eighth_apart():
    result = measure(log())
    assert result["nodes"] == pytest.approx([1.0] * 8, abs=1e-6)
    assert result["f_ghz"] == pytest.approx(1.0)
    assert result["vctrl"] == 1.035 and result["runs"] == 6


def test_first_edge_one_period_late_wraps():
    # the reference phase is caught one period after the others start
    edges = even()
    edges[0] += PERIOD
    assert spacing(edges, PERIOD) == pytest.approx([1.0] * 8, abs=1e-9)


def test_skewed_phase_against_hand_calculation():
    # p3 late by 12.5 ps: the step into p3 is 1.1 T/8 and the step out 0.9 T/8, a tie
    # that rounding settles either way
    edges = even()
    edges[3] += 12.5e-12
    result = spacing(edges, PERIOD)
    assert result[2] == pytest.approx(1.1)
    assert result[3] == pytest.approx(0.9)
    assert abs(worst(result)) == pytest.approx(0.1)


def test_two_skewed_phases_against_hand_calculation():
    # p3 late by 12.5 ps and p4 by 5 ps: steps of 1.1, 0.94 and 0.96 T/8
    edges = even()
    edges[3] += 12.5e-12
    edges[4] += 5e-12
    result = spacing(edges, PERIOD)
    assert result[2:5] == pytest.approx([1.1, 0.94, 0.96])
    assert worst(result) == pytest.approx(0.1)


def test_worst_keeps_its_sign_in_both_orders():
    assert worst([1.0, 0.93, 1.05]) == pytest.approx(-0.07)
    assert worst([1.05, 0.93, 1.0]) == pytest.approx(-0.07)
    assert worst([1.0, 1.08, 0.95]) == pytest.approx(0.08)
    assert worst([0.95, 1.08, 1.0]) == pytest.approx(0.08)


def test_phases_out_of_order_fail():
    edges = even()
    edges[2], edges[5] = edges[5], edges[2]
    with pytest.raises(MeasureError, match="phase"):
        spacing(edges, PERIOD)


def test_seven_edges_fail():
    with pytest.raises(MeasureError, match="eight edges"):
        spacing(even()[:7], PERIOD)


def test_no_spacings_fail():
    with pytest.raises(MeasureError):
        worst([])


# edges

def test_edges_against_hand_values():
    # A runs from -27.5 ps to 112.5 ps, 140 ps wide, and its centre at 42.5 ps lies
    # 17.5 ps after the ck4 rise at 25 ps
    times = edge_times(read_run(log()))
    for name, value in HAND.items():
        assert times[name] * 1e12 == pytest.approx(value, abs=1e-6)
    assert times["a_width"] * 1e12 == pytest.approx(140.0, abs=1e-6)
    assert times["a_centre"] * 1e12 == pytest.approx(17.5, abs=1e-6)


def test_a_with_its_ends_swapped_reads_negative():
    times = edge_times(read_run(log(edges={"b3_rise": 112.5, "b4_rise": -27.5})))
    assert times["a_width"] * 1e12 == pytest.approx(-140.0, abs=1e-6)
    assert times["a_centre"] * 1e12 == pytest.approx(17.5, abs=1e-6)


@pytest.mark.parametrize("name", [name for name, _, _ in EDGES])
def test_an_edge_just_inside_the_window_is_read(name):
    for value in (-39.9, 749.9):
        assert edge_times(read_run(log(edges={name: value})))[name] * 1e12 == pytest.approx(value)


@pytest.mark.parametrize("name", [name for name, _, _ in EDGES])
def test_an_edge_just_outside_the_window_fails(name):
    for value in (-40.1, 750.1):
        with pytest.raises(MeasureError, match=name):
            edge_times(read_run(log(edges={name: value})))


def test_the_window_scales_with_the_period():
    # 0.75 T is 753.0 ps at a period of 1.004 ns
    period = 1.004e-9
    nodes = [TREF + j * period / 8 for j in range(8)]
    assert edge_times(read_run(log(nodes, {"b7_fall": 752.9}, period)))["b7_fall"] * 1e12 == pytest.approx(752.9)
    with pytest.raises(MeasureError, match="b7_fall"):
        edge_times(read_run(log(nodes, {"b7_fall": 753.1}, period)))


# the run's figures

@pytest.mark.parametrize("period", [0.9949e-9, 1.0051e-9])
def test_a_period_just_past_half_a_percent_fails(period):
    with pytest.raises(MeasureError, match="not within 0.5% of 1 ns"):
        read_run(log(period=period))


@pytest.mark.parametrize("period", [0.9951e-9, 1.0049e-9])
def test_a_period_just_inside_half_a_percent_is_read(period):
    assert read_run(log(period=period))["period"] == period


@pytest.mark.parametrize("name", ["vctrl_v", "period", "tref", "p5", "b0_fall", "ck4_rise"])
def test_missing_value_fails(name):
    with pytest.raises(MeasureError, match=name):
        read_run(log(drop=[name]))


def test_garbled_value_fails():
    text = log().replace("p2 = ", "p2 = x")
    with pytest.raises(MeasureError, match="p2"):
        read_run(text)


def test_empty_edge_value_fails():
    # echo prints an empty value where a measure failed
    text = log().replace("b4_rise = ", "b4_rise = \n")
    with pytest.raises(MeasureError, match="b4_rise"):
        read_run(text)


def test_not_a_number_fails():
    text = log().replace(f"period = {PERIOD:.12E}", "period = nan")
    with pytest.raises(MeasureError, match="period"):
        read_run(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no value"):
        read_run("")


def test_stalled_ring_fails():
    with pytest.raises(MeasureError, match="fewer than two rising edges.*0.3000 V"):
        read_run("stalled_vctrl = 0.3")


def test_unread_period_fails():
    with pytest.raises(MeasureError, match="no whole period.*1.1000 V"):
        read_run("unread_vctrl = 1.1")


@pytest.mark.parametrize("low, high", [(0.4, 0.95), (0.95, 0.4), (1.05, 1.3), (1.3, 1.05), (0.4, 1.0)])
def test_a_range_without_1ghz_fails(low, high):
    with pytest.raises(MeasureError, match="outside the ring's range"):
        read_run(f"f_lo_ghz = {low}\nf_hi_ghz = {high}")


@pytest.mark.parametrize("low, high", [(0.4, 1.24), (1.24, 0.4)])
def test_a_range_across_1ghz_goes_on_to_the_figures(low, high):
    assert read_run(log(extra=[f"f_lo_ghz = {low}", f"f_hi_ghz = {high}"]))["f_hi_ghz"] == high


# tables

def test_tables_hold_one_row_a_corner():
    skewed = even()
    skewed[3] += 12.5e-12
    skewed[4] += 5e-12
    results = {"tt": measure(log()), "ss_hot": measure(log(skewed, {"b0_fall": 100.4}))}
    point, edges = tables(results)
    assert point.splitlines()[2] == "| tt | 1.0350 | 1.0000 | +0.00 |"
    assert point.splitlines()[3] == "| ss_hot | 1.0350 | 1.0000 | +10.00 |"
    assert edges.splitlines()[0].count("|") == 9
    assert edges.splitlines()[2] == "| tt | -27.5 | +92.5 | +112.5 | -17.5 | +25.0 | +140.0 | +17.5 |"
    assert edges.splitlines()[3].startswith("| ss_hot | -27.5 | +100.4 |")


# the deck

def test_deck_holds_the_ring_with_its_loads(root):
    text = render(decks.corners(root)["tt"])
    ring = next(line.split() for line in text.splitlines() if line.startswith("Xdut"))
    assert ring[1:-1] == ["vdd", "0"] + ring_vco.PORTS[2:]
    assert ring[-1] == "ring_vco"
    assert ".param cload=13.4f" in text
    for net in ring_vco.OUTPUTS:
        assert f"C{net} {net} 0 {{cload}}" in text
    assert "let va = 0.3\n" in text and "let vb = 1.5\n" in text


def test_deck_without_a_control_range_fails(root):
    corner = dict(decks.corners(root)["tt"], params={"vctrl_lo": 0.3})
    with pytest.raises(MeasureError, match="vctrl_hi"):
        render(corner)


def test_deck_that_stops_before_settling_fails(root):
    with pytest.raises(MeasureError, match="settles"):
        render(decks.corners(root)["tt"], stop_ns=10, settle_ns=10)


def simulate(root, tmp_path, **ring):
    header = "\n".join([
        CORNER,
        ".param " + " ".join(f"{key}={value}" for key, value in dict(RING, **ring).items()),
        f'.include "{root / "tests" / "cases" / "ideal_phases_ring.spice"}"',
    ])
    deck = decks.write_deck(tmp_path, render(decks.corners(root)["tt"]), header, name="phases.sp")
    [done] = decks.run([deck])
    return done.stdout


def test_deck_finds_1ghz_and_every_edge_on_the_ideal_ring(root, tmp_path):
    # f = 0.4 + x - 0.25 x^2 GHz with x = vctrl - 0.3 reaches 1 GHz at x = 2 - 2 sqrt(0.4),
    # vctrl = 1.0351 V, where it rises by 0.63 GHz/V, so 2 mV is 0.13% of f. p3 is 12.5 ps
    # late, which makes the steps into and out of it 1.1 and 0.9 T/8.
    stdout = simulate(root, tmp_path, skew3="12.5p")
    result = measure(stdout)
    assert result["vctrl"] == pytest.approx(1.0351, abs=0.002)
    assert result["f_ghz"] == pytest.approx(1.0, abs=0.001)
    assert 3 <= result["runs"] <= 8
    assert result["nodes"][2] == pytest.approx(1.1, abs=0.002)
    assert result["nodes"][3] == pytest.approx(0.9, abs=0.002)
    for j in (0, 1, 4, 5, 6, 7):
        assert result["nodes"][j] == pytest.approx(1.0, abs=0.002)
    for name, value in HAND.items():
        assert result["edges"][name] * 1e12 == pytest.approx(value, abs=0.5), name
    assert result["edges"]["a_width"] * 1e12 == pytest.approx(140.0, abs=0.5)
    assert result["edges"]["a_centre"] * 1e12 == pytest.approx(17.5, abs=0.5)

    # The phase starts as en crosses 0.9 V at 2.025 ns, so node 0 rises at 10.025 ns, the
    # reference, and last at 15.025 ns: five whole periods.
    figures = decks.figures(stdout)
    assert figures["tref"] == pytest.approx(10.025e-9, abs=2e-12)
    assert figures["periods"] == 5

    # the search's ends: 0.4 GHz at vctrl_lo and 0.4 + 1.2 - 0.36 = 1.24 GHz at vctrl_hi
    assert figures["f_lo_ghz"] == pytest.approx(0.4, rel=0.001)
    assert figures["f_hi_ghz"] == pytest.approx(1.24, rel=0.001)


def test_deck_finds_1ghz_on_a_falling_ring(root, tmp_path):
    # f = 1.6 - x GHz reaches 1 GHz at vctrl = 0.9 V, with vctrl_lo above 1 GHz
    result = measure(simulate(root, tmp_path, f0=1.6e9, kv=-1e9, kq=0))
    assert result["vctrl"] == pytest.approx(0.9, abs=0.002)
    assert result["f_ghz"] == pytest.approx(1.0, abs=0.001)


def test_deck_takes_the_edge_after_the_guard(root, tmp_path):
    # b7 falls 52.5 ps before node 0 rises, past the 40 ps guard, so the deck takes its
    # next fall at +947.5 ps, which lies outside the window and fails
    stdout = simulate(root, tmp_path, lag_b7="10p")
    assert decks.figures(stdout)["b7_fall"] - decks.figures(stdout)["tref"] == pytest.approx(947.5e-12, abs=0.5e-12)
    with pytest.raises(MeasureError, match=r"b7_fall lies \+947"):
        measure(stdout)


def test_deck_fails_on_a_ring_below_1ghz(root, tmp_path):
    # f = 0.4 + 0.45 x GHz tops out at 0.94 GHz at vctrl_hi
    with pytest.raises(MeasureError, match="outside the ring's range: 0.4000 GHz.*0.9400 GHz"):
        measure(simulate(root, tmp_path, kv=0.45e9, kq=0))


def test_deck_fails_on_a_stalled_ring(root, tmp_path):
    with pytest.raises(MeasureError, match="fewer than two rising edges.*0.3000 V"):
        measure(simulate(root, tmp_path, f0=0, kv=0, kq=0))


@pytest.mark.xfail(strict=True, raises=MeasureError, reason="known miss: each run is read over 6 ns after settling, so a "
                   "ring below about 0.34 GHz at vctrl_lo can read as stalled, and one below 0.17 GHz "
                   "always does, though 1 GHz lies in its range")
def test_deck_finds_1ghz_on_a_ring_slow_at_vctrl_lo(root, tmp_path):
    # f = 0.15 + 0.85 x GHz runs at 0.15 GHz at vctrl_lo and reaches 1 GHz at vctrl = 1.3 V
    result = measure(simulate(root, tmp_path, f0=0.15e9, kv=0.85e9, kq=0))
    assert result["vctrl"] == pytest.approx(1.3, abs=0.002)


def test_a_load_takes_the_place_of_the_capacitors_and_its_edges_are_measured(root):
    text = render(decks.corners(root)["tt"], load="XA vdd 0 b3 nb4 0 vdd a ao22",
                  extra=(("a_rise", "a", "rise"), ("x_fall", "xa.x", "fall")))
    assert "XA vdd 0 b3 nb4 0 vdd a ao22" in text
    assert "cload" not in text and not any(line.startswith("Cck0") for line in text.splitlines())
    assert "v(a) " in text and "v(xa.x) " in text
    assert "meas tran t_a_rise when v(a)=$&half rise=1 from=$&tfrom" in text
    assert "meas tran t_x_fall when v(xa.x)=$&half fall=1 from=$&tfrom" in text


def test_a_run_missing_an_extra_edge_fails():
    with pytest.raises(MeasureError, match="a_fall"):
        read_run(log(), ["a_fall"])
    assert read_run(log(extra=["a_fall = 1.0e-08"]), ["a_fall"])["a_fall"] == pytest.approx(1e-8)
