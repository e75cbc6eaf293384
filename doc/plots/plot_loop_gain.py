#!/usr/bin/env python3
"""Writes doc/int1_loop_gain.png (a generated file): OTA1's loop gain, magnitude and phase against
frequency, in AZ (its heaviest-loaded phase), P1 and P2, with the phase margin marked.

Reads loop_az.txt, loop_p1.txt, loop_p2.txt (ngspice wrdata: frequency, |T| dB, phase of T in degrees)
and run.log from the run folder of the plot_loop_gain bench (doc/plots/int1_loop_gain.sp, which is the
int1_ac bench with the extracted int1 when run through signoff: `make plots`). The phase margin is
180 + phase at the first 0 dB crossing (linear interpolation in log frequency), the way the bench
measures it; the title names the run folder and the figure's source.

    python3 doc/plots/plot_loop_gain.py --run-dir DIR --out doc/int1_loop_gain.png [--label TEXT]

Exits non-zero on a missing or garbled file or a loop gain that never crosses 0 dB.
"""
import argparse
import os
import sys

import numpy as np

PHASES = (("AZ", "loop_az.txt"), ("P1", "loop_p1.txt"), ("P2", "loop_p2.txt"))


def read(path):
    if not os.path.isfile(path):
        raise ValueError(f"no file {path}")
    rows = [ln.split() for ln in open(path) if ln.strip()]
    try:
        data = np.array([[float(w) for w in r] for r in rows[1:]])
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise ValueError(f"{path}: expected columns frequency, dB, degrees")
    # wrdata of two vectors on one scale: frequency, tdb, tph (single scale)
    return data[:, 0], data[:, 1], data[:, 2]


def crossing(f, db, ph):
    """(ugf, pm) at the first downward 0 dB crossing."""
    idx = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if len(idx) == 0:
        raise ValueError("the loop gain never crosses 0 dB")
    i = idx[0]
    lf = np.log10(f[i]) + (0 - db[i]) * (np.log10(f[i + 1]) - np.log10(f[i])) / (db[i + 1] - db[i])
    ph_u = ph[i] + (lf - np.log10(f[i])) / (np.log10(f[i + 1]) - np.log10(f[i])) * (ph[i + 1] - ph[i])
    return 10 ** lf, 180 + ph_u


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--label", default="extracted int1, tt")
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        curves = [(name,) + read(os.path.join(a.run_dir, fn)) for name, fn in PHASES]
        marks = [crossing(f, db, ph) for _, f, db, ph in curves]
    except ValueError as e:
        print(f"plot_loop_gain: {e}", file=sys.stderr)
        return 2
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for (name, f, db, ph), (ugf, pm) in zip(curves, marks):
        lw = 2.0 if name == "AZ" else 1.0
        lbl = f"{name}: UGF {ugf / 1e6:.1f} MHz, PM {pm:.1f} deg" + (" (heaviest)" if name == "AZ" else "")
        ax1.semilogx(f, db, lw=lw, label=lbl)
        ax2.semilogx(f, ph, lw=lw, label=name)
        if name == "AZ":
            ax2.plot([ugf], [pm - 180], "o", color="k")
            ax2.annotate(f"PM {pm:.1f} deg", (ugf, pm - 180), textcoords="offset points", xytext=(8, 8))
    ax1.axhline(0, color="gray", lw=0.5)
    ax2.axhline(-180, color="gray", lw=0.5)
    ax1.set_ylabel("|T| (dB)")
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.legend(fontsize=8)
    ax1.grid(True, which="both", lw=0.3)
    ax2.grid(True, which="both", lw=0.3)
    short = "/".join(os.path.normpath(a.run_dir).split(os.sep)[-5:])
    ax1.set_title(f"OTA1 loop gain ({a.label}; run .../{short})", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    for (name, *_), (ugf, pm) in zip(curves, marks):
        print(f"{name}: ugf_mhz = {ugf / 1e6:.2f}, pm_deg = {pm:.2f}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
