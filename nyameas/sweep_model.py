"""The real-number model's sweeps for the datasheet (make tone-2dbfs, make overload-model).

    python3 -m nyameas.sweep_model tone --params-dir DIR [--corner tt ...] --workdir W
    python3 -m nyameas.sweep_model overload --params FILE --workdir W

Parameters: DIR/spec/model/CORNER/model_params.txt, the file that the model bench (signoff sim
signoff/nyacap.toml model --corner C --out DIR) writes from the block decks at that corner; or one such
file for `overload`.

tone: the tone at -2 dBFS of the loop's range, 9 cycles in 65,536 samples after 4,096 (137.33 Hz),
Hann window, 6 kHz band (nyameas.spectrum). The loop's range is y = +-1; with the corner's parameters,
    G = (2 (vrp - vrn) / (vrp - vfp) - 1) 2 c0 / (2 c0 + 2 code cg_unit)
and the spring set by the sensitivity (x/d0 = sens a / (2 c0) at low frequency), a peak of L dBFS is
    a_peak = 10^(L/20) / G x 2 c0 / sens     (in g).
A noise-off record of a 1-bit loop is deterministic, and its SQNR moves by a few dB with the integrators'
start state (architecture section 6, R22), so one record cannot tell a 2 dB loss. Each corner is run, noise
off, from the same START_STATES of (x1, x2) at the release of reset, twice: with the corner's parameters
(the model), and with every circuit non-ideality off (the ideal loop: IDEAL below; the same sensor, G, tone
and start states). The budget is the model's median SQNR >= the ideal's median less 1 dB, and THD <= -66 dBc
(the worst record). Prints per corner each state's two SQNRs, then a table: G, g peak, the ideal's and the
model's median SQNR, their difference, the worst noise-off THD, and the SNDR and THD with the noise on (the
worst of seeds 1-4, from the circuit's reset state).

overload: 6 g from reset for 300 samples, then 2 g (the model's +step_g at 300 us), 700 samples in all,
noise off: prints mean_y_over (samples 41..300), gratio_over (G x the mean of x/d0 over the same samples),
err_2g_pct (sinc^2-weighted over the last 360 samples) and recovery_samples (nyameas.sweep_overload's
criterion: 3 %FS over a 100-sample triangular window).

Exits non-zero on a missing or garbled parameter file, a failed model run or a spectrum that can't be taken.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nyameas.bitstream import BitstreamError, nominal_gain, sinc2_weights, weighted_means
from nyameas.model_run import ModelRunError, read_params, run_model
from nyameas.spectrum import SpectrumError, analyze, bitstream_y, median_db, worst_of_records
from nyameas.sweep_overload import recovery_samples

N, SKIP, CYCLES, FS, BAND = 65536, 4096, 9, 1e6, 6e3
LEVEL_DBFS = -2.0
NEEDED = ("vrp", "vrn", "vfp", "c0", "code", "cg_unit", "sens")


def loop_gain(p):
    """Nominal loop gain G of a parameter set (architecture section 2; nyameas.bitstream.nominal_gain with the
    corner's gain-array unit as the LSB)."""
    missing = [k for k in NEEDED if k not in p]
    if missing:
        raise ModelRunError(f"parameters without {missing}")
    try:
        return nominal_gain(int(round(p["code"])), p["c0"], p["vrp"] - p["vrn"], p["vrp"] - p["vfp"], p["cg_unit"])
    except BitstreamError as e:
        raise ModelRunError(f"loop gain: {e}") from None


def g_peak(p, level_dbfs):
    """Acceleration peak (g) whose G x/d0 peak is level_dbfs of the loop's range."""
    return 10 ** (level_dbfs / 20) / loop_gain(p) * 2 * p["c0"] / p["sens"]


# Start states (x1, x2) in volts at the release of reset: the circuit's (0, 0) and six others within about one
# feedback step of x1 (k1 d (C+ + Cg) ~ 85 mV) and of x2's Cs2 part.
START_STATES = ((0.0, 0.0), (0.02, -0.05), (-0.03, 0.07), (0.05, 0.10), (-0.06, -0.12), (0.08, 0.03),
                (-0.01, 0.15))
# The ideal loop: OTA gains without leak, settling complete, no swing limit, int2's coefficients exactly 2 and 1
# (section 1), no comparator offset; the sensor, the gain array and the references are the corner's.
IDEAL = {"a0": 1e12, "a02": 1e12, "tau1_ns": 1e-3, "tau2_ns": 1e-3, "swing1": 100.0, "swing2": 100.0,
         "a_d": 2.0, "a_s": 1.0, "vos": 0.0}
SEEDS = (1, 2, 3, 4)
BUDGET_DB = 1.0          # the model's median SQNR may lie this far below the ideal's
THD_MAX_DBC = -66.0


def ideal_params(p):
    """The corner's parameter set with every circuit non-ideality off (IDEAL); int2's direct-path sign kept
    as the sign check measured it (a wrong sign is a fault, not a non-ideality)."""
    q = dict(p)
    q.update(IDEAL)
    q["a_d"] = math.copysign(IDEAL["a_d"], p["a_d"])
    q["a_s"] = math.copysign(IDEAL["a_s"], p["a_s"])
    return q


def tone(p, workdir, noise, seed=1, start=None):
    a = g_peak(p, LEVEL_DBFS)
    bits, _ = run_model(p, os.path.join(workdir, "tone.txt"), tone_g=a, tone_hz=CYCLES * FS / N,
                        samples=N, skip=SKIP, noise=noise, seed=seed, start=start, workdir=workdir)
    return a, analyze(bitstream_y(bits), FS, BAND, CYCLES)


def tone_corner(p, workdir, jobs=2):
    """The start-state study and the noise-on seeds at one corner; returns a dict of its figures."""
    ideal = ideal_params(p)
    runs = []
    for i, st in enumerate(START_STATES):
        runs.append(("ideal", i, lambda st=st, i=i: tone(ideal, os.path.join(workdir, f"ideal_s{i}"), False, start=st)))
        runs.append(("model", i, lambda st=st, i=i: tone(p, os.path.join(workdir, f"model_s{i}"), False, start=st)))
    for sd in SEEDS:
        runs.append(("noise", sd, lambda sd=sd: tone(p, os.path.join(workdir, f"noise_seed{sd}"), True, seed=sd)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda r: r[2](), runs))
    res = {"ideal": {}, "model": {}, "noise": {}}
    for (kind, key, _), (a, r) in zip(runs, done):
        res[kind][key] = r
    q_ideal = [res["ideal"][i]["sndr_db"] for i in range(len(START_STATES))]
    q_model = [res["model"][i]["sndr_db"] for i in range(len(START_STATES))]
    worst_noise = worst_of_records([res["noise"][sd] for sd in SEEDS])
    return {"g_peak": a, "sqnr_ideal": q_ideal, "sqnr_model": q_model,
            "median_ideal": median_db(q_ideal), "median_model": median_db(q_model),
            "thd_off": max(res["model"][i]["thd_dbc"] for i in range(len(START_STATES))),
            "sndr_on": worst_noise["sndr_db"], "thd_on": worst_noise["thd_dbc"]}


def overload(p, workdir, over_g=6.0, after_g=2.0, n_over=300, n_after=400):
    g = loop_gain(p)
    bits, xd0 = run_model(p, os.path.join(workdir, "overload.txt"), accel_g=over_g, step_g=after_g,
                          step_us=float(n_over), samples=n_over + n_after, noise=False, seed=1,
                          workdir=workdir)
    y = 2.0 * bits - 1.0
    w = sinc2_weights()
    my, mr = weighted_means(bits[n_over:], xd0[n_over:], first=n_after - len(w) + 1, weights=w)
    return {
        "g_nominal": g,
        "mean_y_over": float(np.mean(y[40:n_over])),
        "gratio_over": float(g * np.mean(xd0[40:n_over])),
        "err_2g_pct": 100.0 * abs(my - g * mr),
        "recovery_samples": recovery_samples(y[n_over:], g * xd0[n_over:], 100),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(prog="nyameas.sweep_model", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    t = sub.add_parser("tone")
    t.add_argument("--params-dir", required=True)
    t.add_argument("--corner", action="append")
    t.add_argument("--workdir", required=True)
    o = sub.add_parser("overload")
    o.add_argument("--params", required=True)
    o.add_argument("--workdir", required=True)
    a = ap.parse_args(argv)
    try:
        if a.what == "tone":
            corners = a.corner or ["tt", "ss_cold", "ff_hot"]
            print(f"Tone at {LEVEL_DBFS:g} dBFS of the loop's range, {CYCLES} cycles in {N} samples "
                  f"({CYCLES * FS / N:.2f} Hz) after {SKIP}, Hann, 6 kHz band (model). Noise off: SQNR from "
                  f"{len(START_STATES)} start states (x1, x2) = {', '.join(f'({x:g}, {y:g})' for x, y in START_STATES)} V, "
                  f"with the corner's parameters (model) and with every circuit non-ideality off (ideal). "
                  f"Noise on: SNDR, the worst of seeds {', '.join(str(sd) for sd in SEEDS)}.")
            failed, rows, misses = [], [], []
            for c in corners:
                path = os.path.join(a.params_dir, "spec", "model", c, "model_params.txt")
                try:
                    if not os.path.isfile(path):
                        raise ModelRunError(f"no parameters of corner {c} (the model bench's block decks failed?): {path}")
                    p = read_params(path)
                    r = tone_corner(p, os.path.join(a.workdir, c))
                except (ModelRunError, SpectrumError, OSError) as e:
                    failed.append(f"{c}: {e}")
                    rows.append(f"| {c} | not measured | | | | | | | |")
                    continue
                print(f"{c} sqnr_ideal_db = {' '.join(f'{v:.2f}' for v in r['sqnr_ideal'])}")
                print(f"{c} sqnr_model_db = {' '.join(f'{v:.2f}' for v in r['sqnr_model'])}", flush=True)
                diff = r["median_model"] - r["median_ideal"]
                ok = diff >= -BUDGET_DB and r["thd_off"] <= THD_MAX_DBC
                if not ok:
                    misses.append(c)
                rows.append(f"| {c} | {loop_gain(p):.2f} | {r['g_peak']:.3f} | {r['median_ideal']:.2f} | "
                            f"{r['median_model']:.2f} | {diff:+.2f} | {r['thd_off']:.2f} | {r['sndr_on']:.2f} | "
                            f"{r['thd_on']:.2f} | {'met' if ok else 'missed'} |")
            print()
            print("| corner | G | g peak | SQNR ideal, median (dB) | SQNR model, median (dB) | model - ideal (dB) | "
                  "THD noise off, worst (dBc) | SNDR noise on, worst of 4 seeds (dB) | THD noise on (dBc) | "
                  f"budget (>= ideal - {BUDGET_DB:g} dB, THD <= {THD_MAX_DBC:g} dBc) |")
            print("|---|---|---|---|---|---|---|---|---|---|")
            for row in rows:
                print(row)
            if failed:
                raise ModelRunError("; ".join(failed))
            print(f"sqnr_budget_misses = {len(misses)}")
        else:
            p = read_params(a.params)
            for k, v in overload(p, a.workdir).items():
                print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    except (ModelRunError, SpectrumError, BitstreamError, OSError) as e:
        print(f"sweep_model: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
