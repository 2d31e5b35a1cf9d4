"""Benches against an ideal ring"""

import re
import shutil
import subprocess

import pytest

CORNER = ".param vdd=1.8 vctrl_lo=0.3 vctrl_hi=1.5 rate=1e9"


def run(root, tmp_path, bench, f0=0.4e9, kv=1e9, kq=0.0, gated=1, stuck=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (root / "benches" / bench).read_text().splitlines()
    header = [deck[0], CORNER, f".param f0={f0} kv={kv} kq={kq} gated={gated} stuck={stuck}",
              f'.include "{root / "tests" / "cases" / "fake_ring.spice"}"']
    path = tmp_path / bench
    path.write_text("\n".join(header + deck[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_vco_bench_reads_a_linear_ring(root, tmp_path):
    figures = run(root, tmp_path, "vco.sp")
    assert figures["fmin_ghz"] == pytest.approx(0.4, rel=0.005)
    assert figures["fmax_ghz"] == pytest.approx(1.6, rel=0.005)
    # finite differences over 20 mV steps limit the resolution of the spread
    assert 1.0 <= figures["kvco_spread"] <= 1.2


def test_vco_bench_reads_a_bent_ring(root, tmp_path):
    # f = 0.4 + 2 x - 1.2 x^2 GHz with x = vctrl - 0.3: the seven 20 mV steps whose middle
    # lies in the band (vctrl 0.67 to 0.81) have slopes from 1.088 down to 0.800 GHz/V,
    # a spread of 1.36 by hand
    figures = run(root, tmp_path, "vco.sp", kv=2.0e9, kq=-1.2e9)
    assert figures["kvco_spread"] == pytest.approx(1.36, abs=0.15)


def test_vco_bench_prints_nothing_for_a_stalled_ring(root, tmp_path):
    figures = run(root, tmp_path, "vco.sp", f0=0.0, kv=0.0)
    assert "fmin_ghz" not in figures and "fmax_ghz" not in figures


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
