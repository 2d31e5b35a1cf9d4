"""Benches against an ideal ring"""

import pytest

from delay_window import decks

CORNER = ".param vdd=1.8 vctrl_lo=0.3 vctrl_hi=1.5 rate=1e9"


def run(root, tmp_path, bench, f0=0.4e9, kv=1e9, kq=0.0, gated=1, stuck=1, i0=0.0, ci=0.0):
    header = "\n".join([
        CORNER,
        f".param f0={f0} kv={kv} kq={kq} gated={gated} stuck={stuck} i0={i0} ci={ci}",
        f'.include "{root / "tests" / "cases" / "fake_ring.spice"}"',
    ])
    deck = decks.write_deck(tmp_path, (root / "benches" / bench).read_text(), header, name=bench)
    [done] = decks.run([deck])
    return done.figures


def test_vco_bench_reads_a_linear_ring(root, tmp_path):
    figures = run(root, tmp_path, "vco.sp")
    assert figures["fmin_ghz"] == pytest.approx(0.4, rel=0.005)
    assert figures["fmax_ghz"] == pytest.approx(1.6, rel=0.005)
    # finite differences over 30 mV steps limit the resolution of the spread
    assert 1.0 <= figures["kvco_spread"] <= 1.2


def test_vco_bench_reads_a_bent_ring(root, tmp_path):
    # f = 0.4 + 1.0 x - 0.3 x^2 GHz with x = vctrl - 0.3: the twelve 30 mV steps whose middle
    # lies in the band (vctrl 0.90 to 1.26) have slopes from 0.631 down to 0.433 GHz/V,
    # a spread of 1.46 by hand
    figures = run(root, tmp_path, "vco.sp", kv=1.0e9, kq=-0.3e9)
    assert figures["kvco_spread"] == pytest.approx(1.46, abs=0.1)


def test_vco_bench_prints_nothing_for_a_stalled_ring(root, tmp_path):
    figures = run(root, tmp_path, "vco.sp", f0=0.0, kv=0.0)
    assert "fmin_ghz" not in figures and "fmax_ghz" not in figures


def test_vco_bench_reads_the_supply_current_at_1ghz(root, tmp_path):
    # The ring draws 0.2 mA + 0.3 mA/GHz x f. The steps at 0.87 V (0.97 GHz, 0.491 mA)
    # and 0.93 V (1.03 GHz, 0.509 mA) lie either side of the 0.90 V step at 1.00 GHz, and
    # on that line the current at 1 GHz is 0.500 mA. A wrong sign reads -0.5 mA and a
    # wrong scale 0.0005 or 500, and either outer step alone is 1.8% off.
    figures = run(root, tmp_path, "vco.sp", i0=0.2e-3, ci=0.3e-12)
    assert figures["ring_idd_ma"] == pytest.approx(0.5, rel=0.002)


def test_vco_bench_interpolates_the_current_across_a_wide_step(root, tmp_path):
    # f = 0.4 + 3 x GHz: the hold at 0.3 V (0.40 GHz, 0.2 + 0.4 = 0.6 mA) and the first
    # step at 0.72 V (1.66 GHz, 1.86 mA) straddle 1 GHz, so the current there is
    # 0.6 + 0.6 x 1.26 / 1.26 = 1.2 mA, while the nearer step reads 1.86 mA.
    figures = run(root, tmp_path, "vco.sp", kv=3e9, i0=0.2e-3, ci=1e-12)
    assert figures["ring_idd_ma"] == pytest.approx(1.2, rel=0.005)


def test_vco_bench_prints_no_current_for_a_ring_below_1ghz(root, tmp_path):
    # f = 0.4 + 0.3 x GHz tops out at 0.76 GHz at 1.5 V
    figures = run(root, tmp_path, "vco.sp", kv=0.3e9, i0=0.2e-3, ci=0.3e-12)
    assert figures["fmax_ghz"] == pytest.approx(0.76, rel=0.005)
    assert "ring_idd_ma" not in figures


def test_hold_bench_sees_a_held_ring(root, tmp_path):
    figures = run(root, tmp_path, "hold.sp")
    assert figures["hold_swing_v"] < 0.05


def test_hold_bench_sees_a_ring_that_ignores_en(root, tmp_path):
    figures = run(root, tmp_path, "hold.sp", gated=0)
    assert figures["hold_swing_v"] > 0.05


def test_restart_bench_reads_the_ring_after_the_pulse(root, tmp_path):
    # at vctrl = 1.0 V the ideal ring runs at 0.4 + 0.7 = 1.1 GHz
    figures = run(root, tmp_path, "restart.sp")
    assert figures["restart_ghz"] == pytest.approx(1.1, rel=0.01)


def test_restart_bench_prints_nothing_for_a_dead_ring(root, tmp_path):
    figures = run(root, tmp_path, "restart.sp", f0=0.0, kv=0.0)
    assert "restart_ghz" not in figures


def test_restart_bench_prints_nothing_for_a_ring_that_was_never_stuck(root, tmp_path):
    figures = run(root, tmp_path, "restart.sp", stuck=0)
    assert figures["stuck_swing_v"] > 0.1
    assert "restart_ghz" not in figures


def test_hold_bench_prints_nothing_for_a_dead_ring(root, tmp_path):
    figures = run(root, tmp_path, "hold.sp", f0=0.0, kv=0.0)
    assert "hold_swing_v" not in figures
