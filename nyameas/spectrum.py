"""Spectrum of a bitstream: SNDR and THD of a coherent tone (architecture sections 7 and 9).

y = 2 bit - 1 (a bitstream) or any real sequence, N samples at fs. Window: periodic Hann,
w[n] = 0.5 - 0.5 cos(2 pi n / N), n = 0..N-1 (a coherent tone of integer cycles then lies in bins
f0-1, f0, f0+1 only). P[k] = |rfft(w y)[k]|^2, k = 0..N/2.

Bins (k counts cycles in the record, frequency k fs / N):
  band       k = 0 .. kb, kb = floor(f_band N / fs)  (6 kHz at 1 MHz, N = 65536: kb = 393)
  DC         k = 0 .. DC_BINS-1 (0, 1, 2: the window spreads DC over k <= 1; one more for a slow drift),
             excluded from signal and noise
  signal     k = f0-SIG_HALF .. f0+SIG_HALF, f0 = round(cycles) (SIG_HALF = 2: the Hann lobe is +-1 for a
             coherent tone; one more bin each side for a tone that is not quite coherent)
  harmonic h k = h f0 - HARM_HALF .. h f0 + HARM_HALF (HARM_HALF = 1), h = 2 .. HARM_MAX (10) while
             h f0 <= kb; a bin already counted as DC or signal is not counted again. The noise in these
             27 bins is counted too: THD reads no lower than the noise floor of 27 of the ~390 band bins
             (SNDR + 11 dB below the signal with a 9-cycle tone)
  noise+distortion: every band bin that is neither DC nor signal (harmonics included)
SNDR = 10 log10(P_signal / P_noise+distortion), THD = 10 log10(P_harmonics / P_signal) (dBc).
The window's gain cancels in both ratios (Parseval: a white bin and a tone's lobe both scale with it).
"""

import math

import numpy as np

DC_BINS = 3
SIG_HALF = 2
HARM_HALF = 1
HARM_MAX = 10


class SpectrumError(ValueError):
    """The input cannot give a spectrum (missing, garbled, too short, tone outside the band)."""


def hann_periodic(n):
    k = np.arange(n)
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * k / n)


def band_edge_bin(n, fs, f_band):
    """Last bin inside the band: floor(f_band n / fs)."""
    return int(math.floor(f_band * n / fs + 1e-9))


def analyze(y, fs, f_band, cycles):
    """SNDR and THD (dB, dBc) of the tone of `cycles` cycles in y. Returns a dict with sndr_db, thd_dbc,
    p_signal, p_nd, p_harm, kb (last band bin), f0 (signal bin)."""
    y = np.asarray(y, dtype=float)
    n = y.size
    if y.ndim != 1 or n < 64:
        raise SpectrumError(f"need a 1-D sequence of at least 64 samples, got shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise SpectrumError("the sequence holds a non-finite value")
    kb = band_edge_bin(n, fs, f_band)
    f0 = int(round(cycles))
    if f0 - SIG_HALF < DC_BINS or f0 + SIG_HALF > kb:
        raise SpectrumError(f"tone bin {f0} leaves no signal window inside bins {DC_BINS}..{kb}")
    p = np.abs(np.fft.rfft(hann_periodic(n) * y)) ** 2
    band = np.arange(kb + 1)
    is_dc = band < DC_BINS
    is_sig = np.abs(band - f0) <= SIG_HALF
    is_harm = np.zeros(kb + 1, dtype=bool)
    h = 2
    while h <= HARM_MAX and h * f0 <= kb:
        is_harm |= np.abs(band - h * f0) <= HARM_HALF
        h += 1
    is_harm &= ~(is_dc | is_sig)
    is_nd = ~(is_dc | is_sig)
    p_sig = float(p[:kb + 1][is_sig].sum())
    p_nd = float(p[:kb + 1][is_nd].sum())
    p_harm = float(p[:kb + 1][is_harm].sum())
    if p_sig <= 0.0:
        raise SpectrumError("no signal power in the signal bins")
    if p_nd <= 0.0:
        raise SpectrumError("no noise or distortion power in the band (a degenerate input)")
    thd = 10.0 * math.log10(p_harm / p_sig) if p_harm > 0.0 else -math.inf
    return {"sndr_db": 10.0 * math.log10(p_sig / p_nd), "thd_dbc": thd,
            "p_signal": p_sig, "p_nd": p_nd, "p_harm": p_harm, "kb": kb, "f0": f0}


def read_bits(path, n_expected=None):
    """Bits of a model output file, one line a sample "k bit xd0" (nyameas.model_run). Raises
    SpectrumError on a missing file, a garbled line, a bit other than 0 or 1, or a wrong count."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: {error}")
    bits = []
    for number, words in enumerate(lines, 1):
        if len(words) != 3 or words[1] not in ("0", "1"):
            raise SpectrumError(f"{path}:{number}: expected 'k bit xd0', got {' '.join(words)!r}")
        try:
            int(words[0])
            float(words[2])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not numbers: {' '.join(words)!r}")
        bits.append(int(words[1]))
    if not bits:
        raise SpectrumError(f"{path}: no samples")
    if n_expected is not None and len(bits) != n_expected:
        raise SpectrumError(f"{path}: {len(bits)} samples, expected {n_expected}")
    return np.array(bits, dtype=int)


def bitstream_y(bits):
    """y = 2 bit - 1."""
    bits = np.asarray(bits)
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("a bit is neither 0 nor 1")
    return 2.0 * bits - 1.0


def worst_of_records(results):
    """The worst of several records of one point (architecture section 6, R23: a record's SNDR moves with its
    noise seed). results: a list of analyze() dicts, one a record, at least two. Returns a dict: sndr_db the
    lowest SNDR, thd_dbc the highest (worst) THD, sndr_mean_db the mean of the SNDRs in dB, records their count.
    Raises SpectrumError on fewer than two records or a missing or non-finite SNDR."""
    if len(results) < 2:
        raise SpectrumError(f"the worst of records needs two at least, got {len(results)}")
    sndr, thd = [], []
    for i, r in enumerate(results):
        try:
            s, t = float(r["sndr_db"]), float(r["thd_dbc"])
        except (KeyError, TypeError, ValueError):
            raise SpectrumError(f"record {i + 1}: no sndr_db or thd_dbc")
        if not math.isfinite(s) or math.isnan(t):
            raise SpectrumError(f"record {i + 1}: SNDR {s} or THD {t} not a number")
        sndr.append(s)
        thd.append(t)
    return {"sndr_db": min(sndr), "thd_dbc": max(thd), "sndr_mean_db": sum(sndr) / len(sndr),
            "records": len(sndr)}


def median_db(values):
    """The median of at least five figures in dB (the -2 dBFS SQNR over start states, architecture section 6,
    R22). Raises SpectrumError on fewer than five or a non-finite one."""
    v = [float(x) for x in values]
    if len(v) < 5:
        raise SpectrumError(f"a median over start states needs five at least, got {len(v)}")
    if not all(math.isfinite(x) for x in v):
        raise SpectrumError("a figure of the median is not finite")
    return float(np.median(v))
