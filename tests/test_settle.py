"""Tests of nyameas.settle and the int1_step post script (known answers, sign, order, bad input)."""
import math
import subprocess
import sys

import pytest

from nyameas.settle import SettleError, settle_time, windows

TAU = 10e-9
T0, T1 = 100e-9, 500e-9


def exp_step(amplitude, tau=TAU, before=0.3, dt=0.05e-9, t_end=600e-9):
    t = [i * dt for i in range(int(round(t_end / dt)) + 1)]
    x = [before + (amplitude * (1 - math.exp(-(ti - T0) / tau)) if ti > T0 else 0.0) for ti in t]
    return t, x


def test_exponential_known_answer():
    # band 0.1 % of the step: tau * ln(1000) = 69.08 ns (the final value differs from A by e^-40, nil)
    t, x = exp_step(0.28)
    assert settle_time(t, x, T0, T1) == pytest.approx(TAU * math.log(1000), abs=0.2e-9)


def test_negative_step_same_time():
    t, x = exp_step(-0.096)
    assert settle_time(t, x, T0, T1) == pytest.approx(TAU * math.log(1000), abs=0.2e-9)


def test_slower_phase_is_longer_both_orders():
    t, fast = exp_step(0.1, tau=5e-9)
    _, slow = exp_step(0.1, tau=20e-9)
    a, b = settle_time(t, fast, T0, T1), settle_time(t, slow, T0, T1)
    assert a == pytest.approx(5e-9 * math.log(1000), abs=0.2e-9)
    assert b == pytest.approx(20e-9 * math.log(1000), abs=0.2e-9)
    assert b > 3.9 * a


def test_last_exit_counts_not_first_entry():
    # settled by ~70 ns, then a 5 mV glitch at 300 ns (inside the phase): settling ends after the glitch
    t, x = exp_step(0.2)
    x = [xi + (0.005 if 400e-9 <= ti <= 402e-9 else 0.0) for ti, xi in zip(t, x)]
    assert settle_time(t, x, T0, T1) == pytest.approx(302e-9, abs=0.1e-9)


def test_no_step_raises():
    t = [i * 1e-9 for i in range(1000)]
    with pytest.raises(SettleError):
        settle_time(t, [0.5] * len(t), T0, T1)


def test_window_outside_data_raises():
    t, x = exp_step(0.1, t_end=300e-9)
    with pytest.raises(SettleError):
        settle_time(t, x, T0, T1)


def test_windows_in_order():
    t = [i * 1e-9 for i in range(100)]
    m = [1.0 if 10 <= i <= 19 or 50 <= i <= 79 else 0.0 for i in range(100)]
    got = windows(t, m)
    assert len(got) == 2
    assert got[0] == pytest.approx((10e-9, 19e-9))
    assert got[1] == pytest.approx((50e-9, 79e-9))


def _write(path, rows, header="time x1 m1 m2"):
    with open(path, "w") as f:
        f.write(header + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


def _run_post(path):
    return subprocess.run([sys.executable, "-m", "nyameas.settle_post", str(path)], capture_output=True, text=True)


def test_post_prints_each_phase(tmp_path):
    # P1 window 100-300 ns: +0.28 step, tau 10 ns; P2 window 300-590 ns: -0.1 step, tau 20 ns
    t, x1 = exp_step(0.28)
    rows = []
    for ti, xa in zip(t, x1):
        x = xa - (0.1 * (1 - math.exp(-(ti - 300e-9) / 20e-9)) if ti > 300e-9 else 0.0)
        p1 = 1.0 if T0 <= ti <= 300e-9 else 0.0
        p2 = 1.0 if 300e-9 < ti <= 590e-9 else 0.0
        rows.append((ti, x, p1, p2))
    path = tmp_path / "int1_step.txt"
    _write(path, rows)
    out = _run_post(path)
    assert out.returncode == 0, out.stderr
    values = [float(ln.split("=")[1]) for ln in out.stdout.splitlines() if ln.startswith("settle_ns")]
    assert len(values) == 2
    assert values[0] == pytest.approx(69.08, abs=0.3)
    assert values[1] == pytest.approx(138.2, abs=0.5)


def test_post_missing_file_fails(tmp_path):
    assert _run_post(tmp_path / "nothing.txt").returncode != 0


def test_post_garbled_file_fails(tmp_path):
    path = tmp_path / "int1_step.txt"
    path.write_text("time x1 m1 m2\n0 0.1 0 0\n1e-9 abc 0 0\n")
    assert _run_post(path).returncode != 0


def test_post_wrong_header_fails(tmp_path):
    path = tmp_path / "int1_step.txt"
    _write(path, [(i * 1e-9, 0.0, 0.0, 0.0) for i in range(10)], header="time v(o1p) a b")
    assert _run_post(path).returncode != 0


def test_post_marker_without_window_fails(tmp_path):
    path = tmp_path / "int1_step.txt"
    _write(path, [(i * 1e-9, 0.1 * i, 1.0 if 2 < i < 5 else 0.0, 0.0) for i in range(10)])
    assert _run_post(path).returncode != 0


def test_post_optional_az_marker_first(tmp_path):
    # m0 (AZ) window 100-300 ns with a slow step (tau 20 ns), m1 and m2 after it with fast ones (tau 5 ns)
    dt = 0.05e-9
    t = [i * dt for i in range(int(round(900e-9 / dt)) + 1)]
    def seg(ti, start, amp, tau):
        return amp * (1 - math.exp(-(ti - start) / tau)) if ti > start else 0.0
    rows = []
    for ti in t:
        x = seg(ti, 100e-9, -0.2, 20e-9) + seg(ti, 300e-9, 0.25, 5e-9) + seg(ti, 600e-9, -0.1, 5e-9)
        rows.append((ti, x, 1.0 if 100e-9 <= ti <= 299e-9 else 0.0,
                     1.0 if 300e-9 <= ti <= 599e-9 else 0.0, 1.0 if 600e-9 <= ti <= 899e-9 else 0.0))
    path = tmp_path / "int1_step.txt"
    _write(path, rows, header="time x1 m0 m1 m2")
    out = _run_post(path)
    assert out.returncode == 0, out.stderr
    values = [float(ln.split("=")[1]) for ln in out.stdout.splitlines() if ln.startswith("settle_ns")]
    # the AZ window ends 199 ns after its edge, before the 20 ns step has quite finished: the band is 0.1 % of the
    # step to the value at the window's end, t = -tau ln(1e-3 + (1 - 1e-3) exp(-199 ns / tau))
    az = -20 * math.log(1e-3 + (1 - 1e-3) * math.exp(-199 / 20))
    assert values == pytest.approx([az, 5 * math.log(1000), 5 * math.log(1000)], abs=0.3)
