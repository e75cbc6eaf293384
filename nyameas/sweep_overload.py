"""Overload and recovery figures of the sweep_overload deck (make overload).

    python3 -m nyameas.sweep_overload --code 5 --c0 320e-15 --a 1.4 --d 0.092 --lsb 10e-15 \
        --t-step-us 300.5 [--file F] [--window 100]

Reads $SIGNOFF_DIR/overload.txt (else ./overload.txt): ngspice wrdata columns time, bs, xout, p2,
x1, x2, o1p, o1n (benches/sweep_overload.sp). Samples are read as in the static bench
(nyameas/bitstream.py: the k-th rising edge of p2, bit and ratio 150 ns later). Samples whose time
is before t_step are the overload span, the rest the recovery span. Prints, as "name = number":

  samples_over, samples_after  samples in each span (after the first 40 of the run, as in the static
                               estimator, for the overload span)
  mean_y_over                  plain mean of y = 2 bit - 1 over samples 41..step (the overload span)
  gratio_over                  G times the mean ratio over the same samples (the input in loop full
                               scale; above 1 the loop is overloaded)
  x1_peak_v, x2_peak_v         largest |x1|, |x2| (differential integrator outputs) over the whole run
  o1_min_v, o1_max_v           OTA1's single-ended outputs, least and most (how near the rails)
  err_2g_pct                   100 |mean_y - G mean_ratio| of the recovery span, sinc^2-weighted over
                               its last 360 samples (the static estimator's window)
  recovery_samples             the least n such that, for every W-sample window starting n or more
                               samples after the step, |mean y - G mean ratio| <= 3 %FS, the means
                               taken with triangular (sinc^2) weights over the window as the static
                               estimator does (W = 100 by default); -1 when the last window is not
                               back within 3 %FS
  slot_errors                  0 (a run with any is refused, as in the static bench)

Exits non-zero with a message on a missing or garbled file, too few samples in either span or a slot
error.
"""

import argparse
import os
import sys

import numpy as np

from nyameas.bitstream import (BitstreamError, SAMPLE_DELAY, irregular_spacings, nominal_gain,
                               read_wrdata, rising_edges, sample_bitstream, sinc2_weights,
                               weighted_means)

LIMIT_FS = 0.03          # 3 %FS: the static rows' bound, used as the recovery criterion
FIRST_SCORED = 41        # the static estimator's first scored sample (1-based)
NAMES = ("bs", "xout", "p2", "x1", "x2", "o1p", "o1n")


def recovery_samples(y, gratio, window, limit=LIMIT_FS):
    """Least n >= 0 such that every `window`-sample running mean of y starting at n or later lies within
    `limit` of the running mean of gratio over the same samples; -1 if the last window is not within.
    The running means use triangular weights, ones(window // 2) convolved with
    ones(window - window // 2 + 1) (window samples long), normalised. y and gratio are the samples
    after the step, in order."""
    y = np.asarray(y, float)
    g = np.asarray(gratio, float)
    if window < 2 or len(y) < window or len(g) != len(y):
        raise BitstreamError(f"{len(y)} samples after the step, the recovery window needs {window}")
    kernel = sinc2_weights(window // 2, window - window // 2 + 1)
    err = np.abs(np.convolve(y, kernel, "valid") - np.convolve(g, kernel, "valid"))
    bad = np.nonzero(err > limit)[0]
    if len(bad) == 0:
        return 0
    if bad[-1] == len(err) - 1:
        return -1
    return int(bad[-1] + 1)


def overload_figures(path, code, c0, a, d, lsb, t_step, window=100):
    """All figures from a wrdata file: a dict of name -> number."""
    g = nominal_gain(code, c0, a, d, lsb)
    t, cols = read_wrdata(path, NAMES)
    spacings = irregular_spacings(t, cols["p2"], n=10 ** 9)
    if spacings:
        raise BitstreamError(f"{len(spacings)} slot errors (p2 spacings {spacings[:3]} ...)")
    pmax = float(np.max(cols["p2"]))
    # every p2 edge whose sample (150 ns later) lies inside the data
    edges = rising_edges(t, cols["p2"], 0.5 * pmax)
    edges = edges[edges + SAMPLE_DELAY <= t[-1]]
    bits, ratio = sample_bitstream(t, cols["bs"], cols["xout"], cols["p2"], n=len(edges))
    k_step = int(np.count_nonzero(edges < t_step))
    y = 2.0 * bits - 1.0
    over = slice(FIRST_SCORED - 1, k_step)
    if k_step - (FIRST_SCORED - 1) < 100:
        raise BitstreamError(f"only {k_step} samples before the step, at least {FIRST_SCORED + 99} needed")
    w = sinc2_weights()
    after_y, after_r = bits[k_step:], ratio[k_step:]
    if len(after_y) < len(w):
        raise BitstreamError(f"only {len(after_y)} samples after the step, {len(w)} needed")
    my, mr = weighted_means(after_y, after_r, first=len(after_y) - len(w) + 1, weights=w)
    return {
        "samples_over": k_step - (FIRST_SCORED - 1),
        "samples_after": len(after_y),
        "mean_y_over": float(np.mean(y[over])),
        "gratio_over": float(g * np.mean(ratio[over])),
        "x1_peak_v": float(np.max(np.abs(cols["x1"]))),
        "x2_peak_v": float(np.max(np.abs(cols["x2"]))),
        "o1_min_v": float(min(np.min(cols["o1p"]), np.min(cols["o1n"]))),
        "o1_max_v": float(max(np.max(cols["o1p"]), np.max(cols["o1n"]))),
        "err_2g_pct": 100.0 * abs(my - g * mr),
        "recovery_samples": recovery_samples(y[k_step:], g * ratio[k_step:], window),
        "slot_errors": 0,
    }


def main(argv=None):
    p = argparse.ArgumentParser(prog="nyameas.sweep_overload", description=__doc__.splitlines()[0])
    p.add_argument("--code", type=int, required=True)
    p.add_argument("--c0", type=float, required=True)
    p.add_argument("--a", type=float, required=True)
    p.add_argument("--d", type=float, required=True)
    p.add_argument("--lsb", type=float, required=True)
    p.add_argument("--t-step-us", type=float, required=True, help="start of the step, us (the deck's t_step_us)")
    p.add_argument("--window", type=int, default=100, help="recovery window, samples")
    p.add_argument("--file")
    args = p.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload.txt")
    try:
        fig = overload_figures(path, args.code, args.c0, args.a, args.d, args.lsb,
                               args.t_step_us * 1e-6, args.window)
    except BitstreamError as e:
        print(f"sweep_overload: {e}", file=sys.stderr)
        return 2
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
