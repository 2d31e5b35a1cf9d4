"""Benches against an ideal ring"""

import pytest

from delay_window import decks

CORNER = ".param vdd=1.8 vctrl_lo=0.3 vctrl_hi=1.5 rate=1e9"


def run_ring(root, tmp_path, case, **params):
    """The vco deck's figures on an ideal ring of tests/cases with its parameters."""
    header = "\n".join([
        CORNER,
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f'.include "{root / "tests" / "cases" / case}"',
    ])
    deck = decks.write_deck(tmp_path, (root / "benches" / "vco.sp").read_text(), header, name="vco.sp")
    [done] = decks.run([deck])
    return done.figures


def run(root, tmp_path, f0=0.4e9, kv=1e9, kq=0.0, leak_lo=10, leak_hi=10, stuck=1, i0=0.0, ci=0.0):
    return run_ring(root, tmp_path, "fake_ring.spice", f0=f0, kv=kv, kq=kq, leak_lo=leak_lo,
                    leak_hi=leak_hi, stuck=stuck, i0=i0, ci=ci)


def test_vco_bench_reads_a_linear_ring(root, tmp_path):
    figures = run(root, tmp_path)
    assert figures["fmin_ghz"] == pytest.approx(0.4, rel=0.005)
    assert figures["fmax_ghz"] == pytest.approx(1.6, rel=0.005)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the deck reads 1.109 on a linear ring: "
                   "its slopes alternate by about 5% either side of 1.0 GHz/V, because each period "
                   "reads to about 0.06% and neighbouring periods lie only 25 MHz apart; since the "
                   "ramp starts at 0.6 V the band's periods fall where they read 1.109, and from "
                   "0.68 V they read within 1.1")
def test_vco_bench_reads_the_spread_of_a_linear_ring(root, tmp_path):
    figures = run(root, tmp_path)
    # periods read to about 0.05% over the 25 mV of a period, which limits the resolution
    assert 1.0 <= figures["kvco_spread"] <= 1.1


def test_vco_bench_reads_a_bent_ring(root, tmp_path):
    # f = 0.4 + 1.0 x - 0.4 x^2 GHz with x = vctrl - 0.3. Integrating the formula over the
    # ramp and taking its whole periods as the deck does gives four or five slopes in the
    # band, from 0.43 to 0.45 GHz/V on the first periods above 0.9 GHz (vctrl near 1.0 V,
    # where 1 - 0.8 x is 0.44) down to 0.20 to 0.21 GHz/V from the last period (near 1.09 V
    # and 0.94 GHz) to vctrl_hi (1.02 GHz). The spread is 2.07 to 2.18, as the ring's
    # phase at the ramp's start places the periods. Each period of the ideal ring reads to
    # about 0.04% at the 25 ps step limit, which is up to 6% on the 12 MHz between two
    # periods of this flat curve, so the test allows 1.9 to 2.5: a linear reading (1.0) or
    # one off by a factor of 2 falls outside.
    figures = run(root, tmp_path, kv=1.0e9, kq=-0.4e9)
    assert 1.9 <= figures["kvco_spread"] <= 2.5


def test_vco_bench_prints_nothing_for_a_stalled_ring(root, tmp_path):
    figures = run(root, tmp_path, f0=0.0, kv=0.0)
    for name in ("fmin_ghz", "fmax_ghz", "kvco_spread", "ring_idd_ma", "restart_ghz", "hold_swing_v"):
        assert name not in figures


def test_vco_bench_reads_the_supply_current_at_1ghz(root, tmp_path):
    # The ring draws 0.2 mA + 0.3 mA/GHz x f, and reaches 1 GHz at 0.90 V on the ramp,
    # where the current is 0.500 mA. The two periods either side of it lie 25 mV apart, 1.5%
    # of the current, so either alone can be up to 1.5% off; the wide step below tells the
    # interpolation from the nearer point more sharply. A wrong sign reads -0.5 mA and a
    # wrong scale 0.0005 or 500.
    figures = run(root, tmp_path, i0=0.2e-3, ci=0.3e-12)
    assert figures["ring_idd_ma"] == pytest.approx(0.5, rel=0.002)


def test_vco_bench_interpolates_the_current_across_a_wide_step(root, tmp_path):
    # f = 0.4 + 3 x GHz: vctrl_lo at 0.3 V (0.40 GHz, 0.2 + 0.4 = 0.6 mA) and the first
    # period of the ramp, from 0.6 V (1.30 GHz and up, 1.50 mA and up) straddle 1 GHz.
    # The current is linear in frequency, so the interpolation gives 1.2 mA, while the
    # nearer point reads 1.50 mA or more.
    figures = run(root, tmp_path, kv=3e9, i0=0.2e-3, ci=1e-12)
    assert figures["ring_idd_ma"] == pytest.approx(1.2, rel=0.005)


def test_vco_bench_prints_no_current_for_a_ring_below_1ghz(root, tmp_path):
    # f = 0.4 + 0.45 x GHz tops out at 0.94 GHz at 1.5 V
    figures = run(root, tmp_path, kv=0.45e9, i0=0.2e-3, ci=0.3e-12)
    assert figures["fmax_ghz"] == pytest.approx(0.94, rel=0.005)
    assert "ring_idd_ma" not in figures


def test_vco_bench_sees_a_held_ring(root, tmp_path):
    figures = run(root, tmp_path)
    assert figures["hold_swing_v"] < 0.05


def test_vco_bench_sees_a_ring_that_ignores_en(root, tmp_path):
    figures = run(root, tmp_path, leak_lo=-1)
    assert figures["hold_swing_v"] > 0.05


def test_vco_bench_sees_a_ring_that_runs_with_en_low_at_vctrl_hi_only(root, tmp_path):
    figures = run(root, tmp_path, leak_lo=1.0)
    assert figures["hold_lo_swing_v"] < 0.05
    assert figures["hold_hi_swing_v"] > 0.05
    assert figures["hold_swing_v"] == figures["hold_hi_swing_v"]


def test_vco_bench_sees_a_ring_that_runs_with_en_low_at_vctrl_lo_only(root, tmp_path):
    figures = run(root, tmp_path, leak_lo=-1, leak_hi=1.0)
    assert figures["hold_hi_swing_v"] < 0.05
    assert figures["hold_lo_swing_v"] > 0.05
    assert figures["hold_swing_v"] == figures["hold_lo_swing_v"]


def test_vco_bench_reads_the_ring_after_the_pulse(root, tmp_path):
    # at vctrl = 1.0 V the ideal ring runs at 0.4 + 0.7 = 1.1 GHz
    figures = run(root, tmp_path)
    assert figures["restart_ghz"] == pytest.approx(1.1, rel=0.01)


def test_vco_bench_prints_no_restart_for_a_ring_that_was_never_stuck(root, tmp_path):
    figures = run(root, tmp_path, stuck=0)
    assert figures["stuck_swing_v"] > 0.1
    assert "restart_ghz" not in figures
    # the rest of the run still reads the ring
    assert figures["fmax_ghz"] == pytest.approx(1.6, rel=0.005)


def test_vco_bench_reads_a_slow_ring_near_the_limits(root, tmp_path):
    # f = 0.26 + 0.42 x GHz: 0.26 GHz at vctrl_lo, one whole period within the 6 ns window,
    # and 0.554 GHz at the stuck point, near the restart row's 0.5 GHz
    figures = run(root, tmp_path, f0=0.26e9, kv=0.42e9)
    assert figures["fmin_ghz"] == pytest.approx(0.26, rel=0.005)
    assert figures["restart_ghz"] == pytest.approx(0.554, rel=0.01)


def test_vco_bench_prints_no_current_for_a_ring_silent_on_the_ramp(root, tmp_path):
    # f = 0.4 - 2.5 x + 2.6 x^2 GHz: 0.4 GHz at vctrl_lo and 1.14 GHz at vctrl_hi, but
    # below 0.1 GHz over the whole ramp (0.6 V to 1.12 V), so no period falls on it. The
    # current must not be interpolated between vctrl_lo and vctrl_hi, 1.2 V apart.
    figures = run(root, tmp_path, kv=-2.5e9, kq=2.6e9, i0=0.2e-3, ci=0.3e-12)
    assert figures["fmin_ghz"] == pytest.approx(0.4, rel=0.005)
    assert figures["fmax_ghz"] == pytest.approx(1.144, rel=0.005)
    assert "ring_idd_ma" not in figures and "kvco_spread" not in figures


def run_curve(root, tmp_path, fsat=1.25e9, f0=-0.365e9, kv=3e9, tau=0.0):
    return run_ring(root, tmp_path, "fake_ring_curve.spice", fsat=fsat, f0=f0, kv=kv, tau=tau)


# f = 1.25 tanh(u / 1.25) GHz with u = -0.365 + 3 x GHz and x = vctrl - 0.3, so that
# Kvco = 3 (1 - (f / 1.25)^2) GHz/V: 1.445 at 0.9 GHz (0.800 V) and 0.677 at 1.1 GHz
# (0.995 V). The spread over the band is (1.5625 - 0.81) / (1.5625 - 1.21) = 2.135, on a
# curve that flattens towards 1.1 GHz as the extracted ring's does at ss_hot. The ring's sine
# outputs let a 25 ps step read each slope within 0.2% of the formula at its mean frequency,
# so 2% tells a reading at the band's edges from one that stops a period inside them (8%).
CURVE_SPREAD = (1.25 ** 2 - 0.81) / (1.25 ** 2 - 1.21)


# Before the deck took the slopes at the band's edges it read 1.960 here, 8% low, because
# its in-band slopes stop up to one period inside each edge (0.913 and 1.091 GHz).
def test_vco_bench_reads_the_spread_of_a_saturating_ring(root, tmp_path):
    figures = run_curve(root, tmp_path)
    assert figures["kvco_spread"] == pytest.approx(CURVE_SPREAD, rel=0.02)


# Before the ramp started at 0.6 V this case read 2.22, 4% high: 0.8 ns after the jump from
# vctrl_lo to 0.68 V the lag still left vctrl 0.2 V behind, and what remained of it 6 ns into
# the ramp steepened the slopes near 0.9 GHz. From 0.6 V the band comes 3 ns later.
def test_vco_bench_reads_a_saturating_ring_through_a_lag(root, tmp_path):
    # the same ring behind a lag of 1.2 ns, of the order of the bias branch's; a lag that
    # holds still over the ramp moves the vctrl of each frequency, not Kvco
    figures = run_curve(root, tmp_path, tau=1.2e-9)
    assert figures["kvco_spread"] == pytest.approx(CURVE_SPREAD, rel=0.02)
