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
Prints per corner: g_peak, the SQNR and THD with the model's noise off (the budget: SQNR >= 75 dB,
THD <= -66 dBc) and the SNDR and THD with its noise on (seed 1).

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

import numpy as np

from nyameas.bitstream import BitstreamError, nominal_gain, sinc2_weights, weighted_means
from nyameas.model_run import ModelRunError, read_params, run_model
from nyameas.spectrum import SpectrumError, analyze, bitstream_y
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


def tone(p, workdir, noise):
    a = g_peak(p, LEVEL_DBFS)
    bits, _ = run_model(p, os.path.join(workdir, "tone.txt"), tone_g=a, tone_hz=CYCLES * FS / N,
                        samples=N, skip=SKIP, noise=noise, seed=1, workdir=workdir)
    return a, analyze(bitstream_y(bits), FS, BAND, CYCLES)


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
                  f"({CYCLES * FS / N:.2f} Hz), Hann, 6 kHz band (model; noise off: SQNR; noise on: SNDR, seed 1)")
            print()
            print("| corner | G | g peak | SQNR (dB) | THD, noise off (dBc) | SNDR (dB) | THD, noise on (dBc) |")
            print("|---|---|---|---|---|---|---|")
            failed = []
            for c in corners:
                path = os.path.join(a.params_dir, "spec", "model", c, "model_params.txt")
                try:
                    if not os.path.isfile(path):
                        raise ModelRunError(f"no parameters of corner {c} (the model bench's block decks failed?): {path}")
                    p = read_params(path)
                    wd = os.path.join(a.workdir, c)
                    g_pk, off = tone(p, os.path.join(wd, "noise_off"), noise=False)
                    _, on = tone(p, os.path.join(wd, "noise_on"), noise=True)
                except (ModelRunError, SpectrumError, OSError) as e:
                    failed.append(f"{c}: {e}")
                    print(f"| {c} | not measured | | | | | |", flush=True)
                    continue
                print(f"| {c} | {loop_gain(p):.2f} | {g_pk:.3f} | {off['sndr_db']:.2f} | {off['thd_dbc']:.2f} | "
                      f"{on['sndr_db']:.2f} | {on['thd_dbc']:.2f} |", flush=True)
            if failed:
                raise ModelRunError("; ".join(failed))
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
