#!/usr/bin/env python3
"""Writes doc/spectrum_4g.png (a generated file): the output spectrum of the real-number model at a 4 g
peak, 9 cycles in 65,536 samples (137.33 Hz) after 4,096, Hann window, noise on (seed 1), with the 6 kHz
band edge, SNDR and THD (nyameas.spectrum).

Reads the model's parameters at a corner (model_params.txt of the model bench run, e.g.
build/sweeps/runs/model/spec/model/tt/model_params.txt from `make model-params`) and runs the model
(nyameas.model_run). The title names the parameter file: the figure is the model's.

    python3 doc/plots/plot_spectrum.py --params FILE --workdir DIR --out doc/spectrum_4g.png
"""
import argparse
import os
import sys

import numpy as np

from nyameas.model_run import ModelRunError, read_params, run_model
from nyameas.spectrum import SpectrumError, analyze, bitstream_y, hann_periodic

N, SKIP, CYCLES, FS, BAND, TONE_G = 65536, 4096, 9, 1e6, 6e3, 4.0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        p = read_params(a.params)
        bits, _ = run_model(p, os.path.join(a.workdir, "tone_4g.txt"), tone_g=TONE_G, tone_hz=CYCLES * FS / N,
                            samples=N, skip=SKIP, noise=True, seed=1, workdir=a.workdir)
        y = bitstream_y(bits)
        res = analyze(y, FS, BAND, CYCLES)
    except (ModelRunError, SpectrumError, OSError) as e:
        print(f"plot_spectrum: {e}", file=sys.stderr)
        return 2
    w = hann_periodic(N)
    spec = np.abs(np.fft.rfft(w * y)) ** 2
    # dBFS: a full-scale sine (amplitude 1) puts (sum(w)/2)^2 into its peak bin
    ref = (w.sum() / 2) ** 2
    f = np.arange(len(spec)) * FS / N
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.semilogx(f[1:], 10 * np.log10(spec[1:] / ref + 1e-30), lw=0.5)
    ax.axvline(BAND, color="r", lw=0.8, ls="--", label="6 kHz band edge")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (Hann, per bin)")
    ax.set_ylim(-160, 5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title(f"Model, 4 g peak at {CYCLES * FS / N:.2f} Hz, {N} samples: SNDR {res['sndr_db']:.1f} dB, "
                 f"THD {res['thd_dbc']:.1f} dBc\nparameters .../{'/'.join(os.path.normpath(a.params).split(os.sep)[-6:])}", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print(f"sndr_db = {res['sndr_db']:.2f}")
    print(f"thd_dbc = {res['thd_dbc']:.2f}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
