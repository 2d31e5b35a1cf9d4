"""Phase spacing measurement"""

import pytest

from delay_window import decks
from delay_window.phases import MeasureError, read_times, spacing, spacings, worst

PERIOD = 1e-9


def log(edges, outputs=None, blends=None, period=PERIOD):
    outputs = outputs or [edge + 150e-12 for edge in edges]
    blends = blends or [edge + period / 16 for edge in outputs]
    lines = [f"period = {period:.6E}"]
    lines += [f"p{j} = {edge:.6E}" for j, edge in enumerate(edges)]
    lines += [f"ck{j} = {edge:.6E}" for j, edge in enumerate(outputs)]
    lines += [f"b{j} = {edge:.6E}" for j, edge in enumerate(blends)]
    return "\n".join(lines)


def even(start=20e-9):
    return [start + j * PERIOD / 8 for j in range(8)]


def test_even_phases_are_one_eighth_apart():
    values = read_times(log(even()))
    result = spacing([values[f"p{j}"] for j in range(8)], values["period"])
    assert result == pytest.approx([1.0] * 8, abs=1e-4)


def test_every_net_is_read_from_one_log():
    # b7 lies half way between ck7 and ck0 of the next period, so it wraps past the end
    values = read_times(log(even()))
    result = spacings(values)
    assert result["f_ghz"] == pytest.approx(1.0)
    for key in ("nodes", "outputs", "blends"):
        assert result[key] == pytest.approx([1.0] * 8, abs=1e-4)


def test_late_blend_against_hand_calculation():
    # b5 late by 25 ps: the step into b5 is 1.2 T/8 and the step out 0.8 T/8
    blends = [edge + 150e-12 + PERIOD / 16 for edge in even()]
    blends[5] += 25e-12
    result = spacings(read_times(log(even(), blends=blends)))
    assert result["blends"][4] == pytest.approx(1.2, abs=1e-4)
    assert result["blends"][5] == pytest.approx(0.8, abs=1e-4)


def test_first_edge_one_period_late_wraps():
    # the reference phase is caught one period after the others start
    edges = even()
    edges[0] += PERIOD
    assert spacing(edges, PERIOD) == pytest.approx([1.0] * 8, abs=1e-9)


def test_skewed_phase_against_hand_calculation():
    # p3 late by 12.5 ps: the step into p3 is 1.1 T/8 and the step out 0.9 T/8
    edges = even()
    edges[3] += 12.5e-12
    result = spacing(edges, PERIOD)
    assert result[2] == pytest.approx(1.1)
    assert result[3] == pytest.approx(0.9)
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


def test_missing_value_fails():
    text = "\n".join(line for line in log(even()).splitlines() if not line.startswith("p5 "))
    with pytest.raises(MeasureError, match="p5"):
        read_times(text)


def test_missing_blend_fails():
    text = "\n".join(line for line in log(even()).splitlines() if not line.startswith("b3 "))
    with pytest.raises(MeasureError, match="b3"):
        read_times(text)


def test_garbled_value_fails():
    text = log(even()).replace("p2 = ", "p2 = x")
    with pytest.raises(MeasureError, match="p2"):
        read_times(text)


def test_not_a_number_fails():
    text = log(even()).replace(f"period = {PERIOD:.6E}", "period = nan")
    with pytest.raises(MeasureError, match="period"):
        read_times(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="no value"):
        read_times("")


def test_no_spacings_fail():
    with pytest.raises(MeasureError):
        worst([])


def test_deck_loads_every_ck_and_b_output(root):
    corner = decks.corners(root)["tt"]
    text = decks.render("phases.spice.j2", corner=corner, vctrl=1.0, stop=40, cload="6f")
    ring = next(line.split() for line in text.splitlines() if line.startswith("Xdut"))
    assert ring[5:-1] == [f"ck{j}" for j in range(8)] + [f"b{j}" for j in range(8)]
    assert ".param cload=6f" in text
    for net in ("ck", "b"):
        for j in range(8):
            assert f"C{net}{j} {net}{j} 0 {{cload}}" in text
            assert f'echo "{net}{j} = ' in text
