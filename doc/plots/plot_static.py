#!/usr/bin/env python3
"""Writes doc/static_transfer.png (a generated file): the static transfer, bitstream mean against
acceleration. The model (nyameas.model_run, noise off, 400 samples from reset, the static estimator:
sinc^2-weighted mean over samples 41-400 of y = 2 bit - 1 and of G x/d0) over -4..4 g in 0.5 g steps,
the nominal line G x/d0, and the transistor points of any static runs given (their post step's
mean_y and mean_ratio, read from post.log: the whole circuit with the extracted int1). A second panel
shows the error mean_y - G mean(x/d0) in %FS against the 3 %FS bound.

    python3 doc/plots/plot_static.py --params FILE --workdir DIR --out doc/static_transfer.png
        [--transistor RUN_DIR ...]   (RUN_DIR: a static run's folder with post.log, its accel_g in the name)

Exits non-zero on a missing or garbled input or a failed model run.
"""
import argparse
import os
import re
import sys

import numpy as np

from nyameas.bitstream import BitstreamError, weighted_means
from nyameas.model_run import ModelRunError, read_params, run_model
from nyameas.sweep_model import loop_gain

GRID = np.arange(-4.0, 4.01, 0.5)


def transistor_point(run_dir, g):
    """(accel_g, mean_y, G mean ratio) of a static run folder (accel_g from the folder's name)."""
    m = re.search(r"accel_g_(-?[0-9.]+)", os.path.basename(os.path.normpath(run_dir)))
    if not m:
        raise ValueError(f"{run_dir}: no accel_g in the folder's name")
    vals = {}
    path = os.path.join(run_dir, "post.log")
    if not os.path.isfile(path):
        raise ValueError(f"no {path}")
    for ln in open(path):
        mm = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", ln)
        if mm:
            vals[mm.group(1)] = float(mm.group(2))
    if "mean_y" not in vals or "mean_ratio" not in vals:
        raise ValueError(f"{path}: no mean_y or mean_ratio")
    return float(m.group(1)), vals["mean_y"], g * vals["mean_ratio"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--transistor", action="append", default=[])
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        p = read_params(a.params)
        g = loop_gain(p)
        model = []
        for acc in GRID:
            bits, xd0 = run_model(p, os.path.join(a.workdir, f"static_{acc:+.1f}.txt"), accel_g=float(acc),
                                  samples=400, noise=False, seed=1, workdir=a.workdir)
            my, mr = weighted_means(bits, xd0)
            model.append((acc, my, g * mr))
        trans = [transistor_point(d, g) for d in a.transistor]
    except (ModelRunError, BitstreamError, ValueError, OSError) as e:
        print(f"plot_static: {e}", file=sys.stderr)
        return 2
    m = np.array(model)
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 6), gridspec_kw={"height_ratios": [2, 1]})
    ax1.plot(m[:, 0], m[:, 2], "-", color="gray", lw=1, label="G x/d0 (the gain-scaled ratio)")
    ax1.plot(m[:, 0], m[:, 1], "o", ms=4, label="model, noise off")
    ax2.plot(m[:, 0], 100 * (m[:, 1] - m[:, 2]), "o-", ms=4, label="model")
    if trans:
        t = np.array(trans)
        ax1.plot(t[:, 0], t[:, 1], "s", ms=7, mfc="none", color="r", label="transistors (extracted int1), tt")
        ax2.plot(t[:, 0], 100 * (t[:, 1] - t[:, 2]), "s", ms=7, mfc="none", color="r", label="transistors")
    for s in (-3, 3):
        ax2.axhline(s, color="r", lw=0.6, ls="--")
    ax1.set_ylabel("bitstream mean (loop full scale)")
    ax2.set_ylabel("mean - G x/d0 (%FS)")
    ax2.set_xlabel("acceleration (g)")
    ax1.grid(True, lw=0.3)
    ax2.grid(True, lw=0.3)
    ax1.legend(fontsize=8)
    ax1.set_title(f"Static transfer, G = {g:.2f}; model parameters .../{'/'.join(os.path.normpath(a.params).split(os.sep)[-6:])}", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    for acc, my, gr in model:
        print(f"model {acc:+.1f} g: mean_y = {my:.5f}, G ratio = {gr:.5f}, err %FS = {100 * (my - gr):+.3f}")
    for acc, my, gr in trans:
        print(f"transistors {acc:+.1f} g: mean_y = {my:.5f}, G ratio = {gr:.5f}, err %FS = {100 * (my - gr):+.3f}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
