"""Tests of nyameas.sweep_overload (overload and recovery figures), nyameas.sweep_table (the sweep tables)
and nyameas.sweep_model's gain and level arithmetic. Inputs are made inline: a recovery sequence with a
known end of its error, a wrdata table of a run with a step, and run folders with printed figures."""

import math
import os

import numpy as np
import pytest

from nyameas import sweep_overload as so
from nyameas import sweep_table as st
from nyameas import sweep_model as sm
from nyameas.bitstream import BitstreamError

VDD = 1.8
T_S = 1e-6
GRID = 25e-9


def ds2_bits(u, n, x1=0.0, x2=0.0):
    """Second-order loop of architecture section 1 with input sequence u (full scale 1): bits, end state."""
    bits = np.zeros(n, int)
    for k in range(n):
        s = x1 + u[k] / 2.0
        v = 1 if x2 + 2.0 * s > 0 else 0
        x1 = s - (0.5 if v else -0.5)
        x2 = x2 + s
        bits[k] = v
    return bits


# --- recovery_samples


def test_recovery_known_answer():
    """Error 0.4 on the first 30 samples, then exact. The window's weights rise 1, 2, ... (sum 2550), so a
    window starting at n holds the error 0.4 (30 - n)(31 - n) / 2 / 2550: 0.0298 at n = 11, 0.0329 at
    n = 10. The answer is 11."""
    n = 300
    g = np.full(n, 0.3)
    y = g.copy()
    y[:30] += 0.4
    assert so.recovery_samples(y, g, 100) == 11
    # the same error at the end of the record: never back
    assert so.recovery_samples(y[::-1], g, 100) == -1


def test_recovery_not_back():
    g = np.zeros(200)
    y = np.full(200, 0.1)          # 10 %FS off throughout
    assert so.recovery_samples(y, g, 100) == -1


def test_recovery_sign_and_size_both_ways():
    """A constant error just inside and just outside 3 %FS, of either sign."""
    g = np.full(200, 0.4)
    assert so.recovery_samples(g + 0.029, g, 100) == 0
    assert so.recovery_samples(g - 0.029, g, 100) == 0
    assert so.recovery_samples(g + 0.031, g, 100) == -1
    assert so.recovery_samples(g - 0.031, g, 100) == -1


def test_recovery_real_bitstream():
    """A second-order loop's bitstream of a DC input 0.5 is within 3 %FS of it in every 100-sample window."""
    bits = ds2_bits(np.full(600, 0.5), 600)
    y = 2.0 * bits - 1.0
    assert so.recovery_samples(y[100:], np.full(500, 0.5), 100) == 0


def test_recovery_too_short_fails():
    with pytest.raises(BitstreamError):
        so.recovery_samples(np.zeros(50), np.zeros(50), 100)


# --- overload_figures on a synthetic run


def run_table(path, u, ratio, t_step, x1_peak=0.7, header=True):
    """A wrdata table of len(u) samples: bits of the loop for input u, xout = ratio (per sample),
    p2 high in slots 5-7, x1 a triangle of peak x1_peak, x2 small, o1p/o1n around 0.9 V."""
    n = len(u)
    bits = ds2_bits(u, n)
    t = np.arange(0.0, (n + 1) * T_S, GRID)
    ph = np.mod(t, T_S)
    k = np.floor(t / T_S).astype(int)
    p2 = np.where((ph >= 630e-9) & (ph < 1000e-9) & (k < n), VDD, 0.0)
    kb = np.where(ph >= 510e-9, k, k - 1)
    bs = np.where((kb >= 0) & (kb < n), VDD * bits[np.clip(kb, 0, n - 1)], 0.0)
    xout = np.asarray(ratio)[np.clip(k, 0, n - 1)]
    x1 = x1_peak * np.sin(2 * np.pi * t / 37e-6)
    x2 = 0.1 * np.cos(2 * np.pi * t / 53e-6)
    o1p, o1n = 0.9 + x1 / 2, 0.9 - x1 / 2
    with open(path, "w") as f:
        if header:
            f.write("time v(bs) v(xout) v(xdut.p2) x1 x2 o1p o1n\n")
        for row in zip(t, bs, xout, p2, x1, x2, o1p, o1n):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return str(path), bits


G5 = (2 * 1.4 / 0.092 - 1) * 640 / 740     # gain code 5, C0 = 320 fF


def test_overload_figures_known(tmp_path):
    """300 samples of G x/d0 = 0.6, then 420 of 0.25: means, the 2 g error and the peaks come back."""
    n_over, n_after = 300, 420
    gr = np.r_[np.full(n_over, 0.6), np.full(n_after, 0.25)]
    path, bits = run_table(tmp_path / "overload.txt", gr, gr / G5, t_step=300.5e-6)
    fig = so.overload_figures(path, 5, 320e-15, 1.4, 0.092, 10e-15, 300.5e-6)
    assert fig["samples_over"] == n_over - 40
    assert fig["samples_after"] == n_after
    assert fig["gratio_over"] == pytest.approx(0.6, abs=1e-9)
    assert fig["mean_y_over"] == pytest.approx(0.6, abs=0.02)
    assert fig["err_2g_pct"] < 1.0
    assert fig["x1_peak_v"] == pytest.approx(0.7, rel=0.01)
    assert fig["o1_max_v"] == pytest.approx(0.9 + 0.35, abs=0.01)
    assert fig["o1_min_v"] == pytest.approx(0.9 - 0.35, abs=0.01)
    assert 0 <= fig["recovery_samples"] < 60


def test_overload_step_position_matters(tmp_path):
    """The step sample follows t_step: one sample later gives one more overload sample."""
    gr = np.r_[np.full(300, 0.6), np.full(420, 0.25)]
    path, _ = run_table(tmp_path / "overload.txt", gr, gr / G5, t_step=300.5e-6)
    a = so.overload_figures(path, 5, 320e-15, 1.4, 0.092, 10e-15, 300.5e-6)
    b = so.overload_figures(path, 5, 320e-15, 1.4, 0.092, 10e-15, 301.5e-6)
    assert b["samples_over"] == a["samples_over"] + 1
    assert b["samples_after"] == a["samples_after"] - 1


def test_overload_missing_file_fails(tmp_path):
    with pytest.raises(BitstreamError):
        so.overload_figures(str(tmp_path / "none.txt"), 5, 320e-15, 1.4, 0.092, 10e-15, 300.5e-6)


def test_overload_missing_column_fails(tmp_path):
    gr = np.full(720, 0.3)
    path, _ = run_table(tmp_path / "o.txt", gr, gr / G5, 300.5e-6)
    lines = open(path).read().splitlines()
    with open(path, "w") as f:   # drop the x2 column
        for ln in lines:
            w = ln.split()
            f.write(" ".join(w[:5] + w[6:]) + "\n")
    with pytest.raises(BitstreamError):
        so.overload_figures(path, 5, 320e-15, 1.4, 0.092, 10e-15, 300.5e-6)


def test_overload_too_few_after_step_fails(tmp_path):
    gr = np.full(500, 0.3)
    path, _ = run_table(tmp_path / "o.txt", gr, gr / G5, 300.5e-6)
    with pytest.raises(BitstreamError):
        so.overload_figures(path, 5, 320e-15, 1.4, 0.092, 10e-15, 300.5e-6)


def test_overload_main_exit_code(tmp_path):
    assert so.main(["--code", "5", "--c0", "320e-15", "--a", "1.4", "--d", "0.092", "--lsb", "10e-15",
                    "--t-step-us", "300.5", "--file", str(tmp_path / "none.txt")]) != 0


# --- sweep_table


def make_run(root, bench, point, run_log="", post_log=None):
    d = os.path.join(root, "spec", bench, point)
    os.makedirs(d)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(run_log)
    if post_log is not None:
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(post_log)
    return d


def test_table_known(tmp_path):
    make_run(tmp_path, "b", "tt_accel_g_-2.0", "xcm_min_v = 0.85\n", "err_fs_pct = 0.5\ngain_meas = 25.1\n")
    make_run(tmp_path, "b", "tt_accel_g_2.0", "xcm_min_v = 0.86\n", "err_fs_pct = 1.25\ngain_meas = 25.3\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["err_fs_pct", "xcm_min_v"])
    assert problems == []
    assert lines[2] == "| tt_accel_g_-2.0 | 0.5 | 0.85 |"
    assert lines[3] == "| tt_accel_g_2.0 | 1.25 | 0.86 |"


def test_table_last_value_wins_and_post_after_run(tmp_path):
    make_run(tmp_path, "b", "tt", "a = 1\na = 2\n", "a = 3\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["a"])
    assert lines[2] == "| tt | 3 |"


def test_table_reads_meas_lines(tmp_path):
    make_run(tmp_path, "b", "tt", "i_vrp               =  -2.298512e-06 from=  5.000000e-06 to=  5.000000e-05\n"
                                  "junk = 1 2 3\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["i_vrp"])
    assert problems == [] and lines[2] == "| tt | -2.299e-06 |"
    lines, problems = st.sweep_table(str(tmp_path), "b", ["junk"])
    assert problems


def test_table_missing_figure_fails(tmp_path):
    make_run(tmp_path, "b", "tt", "a = 1\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["a", "b"])
    assert "MISSING" in lines[2] and problems
    assert st.main([str(tmp_path), "b", "--figures", "a,b"]) != 0


def test_table_garbled_value_fails(tmp_path):
    make_run(tmp_path, "b", "tt", "a = nan\n")
    assert st.main([str(tmp_path), "b", "--figures", "a"]) != 0


def test_table_signed_error_both_signs(tmp_path):
    """err_signed_pct = 100 (mean_y - gain_nom mean_ratio): +1.0 and -0.5 %FS come back with their signs."""
    make_run(tmp_path, "b", "tt_a", "", "mean_y = 0.36\ngain_nom = 25\nmean_ratio = 0.014\n")
    make_run(tmp_path, "b", "tt_b", "", "mean_y = -0.355\ngain_nom = 25\nmean_ratio = -0.014\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["mean_y"], signed=True)
    assert problems == []
    assert lines[2].endswith("| +1.000 |")
    assert lines[3].endswith("| -0.500 |")


def test_table_signed_error_missing_input_fails(tmp_path):
    make_run(tmp_path, "b", "tt", "", "mean_y = 0.36\n")
    lines, problems = st.sweep_table(str(tmp_path), "b", ["mean_y"], signed=True)
    assert problems and "MISSING" in lines[2]


def test_table_no_runs_fails(tmp_path):
    assert st.main([str(tmp_path), "b", "--figures", "a"]) != 0


# --- sweep_model arithmetic


NOMINAL = {"vrp": 1.6, "vrn": 0.2, "vfp": 1.508, "c0": 320e-15, "code": 5, "cg_unit": 10e-15, "sens": 4.5e-15}


def test_loop_gain_known():
    assert sm.loop_gain(NOMINAL) == pytest.approx(29.4348 * 640 / 740, rel=1e-4)
    p = dict(NOMINAL, c0=375e-15, code=0)
    assert sm.loop_gain(p) == pytest.approx(29.4348, rel=1e-4)


def test_g_peak_known():
    """4 g with code 5 and C0 320 fF sits at 20 log10(25.46 x 18 / 640) = -2.90 dBFS; -2 dBFS is 4.44 g."""
    lvl = 20 * math.log10(sm.loop_gain(NOMINAL) * 18e-15 / 640e-15)
    assert lvl == pytest.approx(-2.90, abs=0.01)
    assert sm.g_peak(NOMINAL, -2.0) == pytest.approx(4.44, abs=0.01)
    assert sm.g_peak(NOMINAL, lvl) == pytest.approx(4.0, rel=1e-9)
    assert sm.g_peak(NOMINAL, -2.0) == pytest.approx(4.0 * 10 ** ((-2.0 - lvl) / 20), rel=1e-9)


def test_loop_gain_missing_or_bad_fails():
    from nyameas.model_run import ModelRunError
    with pytest.raises(ModelRunError):
        sm.loop_gain({k: v for k, v in NOMINAL.items() if k != "cg_unit"})
    with pytest.raises(ModelRunError):
        sm.loop_gain(dict(NOMINAL, vfp=1.7))


def test_ideal_params_keeps_signs_and_source():
    p = dict(NOMINAL, a0=8000.0, a02=5000.0, tau1_ns=8.0, tau2_ns=7.0, swing1=1.5, swing2=1.4, a_d=1.999,
             a_s=1.003, vos=2e-4, k1=-3e12)
    q = sm.ideal_params(p)
    assert (q["a_d"], q["a_s"], q["vos"]) == (2.0, 1.0, 0.0)
    assert q["a0"] >= 1e9 and q["a02"] >= 1e9 and q["tau1_ns"] < 0.01 and q["swing1"] >= 10
    assert q["k1"] == -3e12 and q["cg_unit"] == NOMINAL["cg_unit"]       # charge gain and sensor untouched
    assert p["a_d"] == 1.999                                              # the corner's set is not changed
    q = sm.ideal_params(dict(p, a_d=-1.999))                              # a wrong sign stays wrong
    assert q["a_d"] == -2.0
