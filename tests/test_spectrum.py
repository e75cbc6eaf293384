"""Tests of nyameas.spectrum: known SNDR and THD of synthetic tones, band edge, window, bad input."""

import math

import numpy as np
import pytest

from nyameas import spectrum as sp

N, FS, BAND, CYC = 65536, 1e6, 6e3, 9


def tone(a, cycles=CYC, n=N):
    return a * np.sin(2 * np.pi * cycles * np.arange(n) / n)


def expected_sndr(a, sigma, extra=0.0):
    """Signal a^2/2 over the white noise in the counted bins (each holds sigma^2 / (N/2)) plus extra power."""
    kb = sp.band_edge_bin(N, FS, BAND)
    n_bins = (kb + 1) - sp.DC_BINS - (2 * sp.SIG_HALF + 1)
    return 10 * math.log10((a * a / 2) / (sigma * sigma * n_bins / (N / 2) + extra))


def test_band_edge_bin():
    assert sp.band_edge_bin(N, FS, BAND) == 393      # 6 kHz / (1 MHz / 65536) = 393.2


def test_known_sndr_white_noise():
    rng = np.random.default_rng(7)
    a, sigma = 0.7, 0.02
    r = sp.analyze(tone(a) + rng.normal(0, sigma, N), FS, BAND, CYC)
    assert r["f0"] == 9 and r["kb"] == 393
    assert r["sndr_db"] == pytest.approx(expected_sndr(a, sigma), abs=0.4)   # ~58.7 dB; x2 noise is 3 dB


def test_known_thd_third_harmonic():
    a, b = 0.7, 0.7e-3                                # -60 dBc third harmonic, no noise
    r = sp.analyze(tone(a) + tone(b, 3 * CYC), FS, BAND, CYC)
    assert r["thd_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert r["sndr_db"] == pytest.approx(60.0, abs=0.05)


def test_harmonic_counted_in_sndr_with_noise():
    rng = np.random.default_rng(3)
    a, sigma, b = 0.7, 0.01, 2e-3
    r = sp.analyze(tone(a) + tone(b, 2 * CYC) + rng.normal(0, sigma, N), FS, BAND, CYC)
    assert r["sndr_db"] == pytest.approx(expected_sndr(a, sigma, extra=b * b / 2), abs=0.4)


def test_signal_bin_not_off_by_one():
    # a tone of 10 cycles analysed as 9 leaves its lobe's edge outside the +-2 window: SNDR collapses
    good = sp.analyze(tone(0.7, 10) + 1e-3 * np.cos(np.arange(N)), FS, BAND, 10)["sndr_db"]
    shifted = sp.analyze(tone(0.7, 10) + 1e-3 * np.cos(np.arange(N)), FS, BAND, 8)["sndr_db"]
    assert good > 100 and shifted < 20


def test_window_applied():
    # a strong tone far out of band between bins (2000.5 cycles): without a window (rectangular) its leakage
    # into the band is about -50 dBc; under the Hann window it falls as 1/k^3 and is far below -90 dBc
    r = sp.analyze(tone(0.7) + tone(0.5, 2000.5), FS, BAND, CYC)
    assert r["sndr_db"] > 90


def test_band_edge_counts_inside_not_outside():
    a, b = 0.7, 0.7e-2                                 # a -40 dBc spur
    # the spur's Hann lobe at 392 is bins 391..393, all inside; at 395 it is 394..396, all outside (a band
    # edge one bin late would count bin 394: 46 dB)
    inside = sp.analyze(tone(a) + tone(b, 392), FS, BAND, CYC)["sndr_db"]
    outside = sp.analyze(tone(a) + tone(b, 395), FS, BAND, CYC)["sndr_db"]
    assert inside == pytest.approx(40.0, abs=0.1)
    assert outside > 80


def test_dc_excluded():
    r = sp.analyze(tone(0.7) + 0.1 + 1e-3 * np.cos(np.arange(N)), FS, BAND, CYC)
    assert r["sndr_db"] > 100


def test_bitstream_y_and_bad_bits():
    assert list(sp.bitstream_y([0, 1, 1])) == [-1.0, 1.0, 1.0]
    with pytest.raises(sp.SpectrumError):
        sp.bitstream_y([0, 2])


def test_read_bits(tmp_path):
    f = tmp_path / "ok.txt"
    f.write_text("1 0 1e-3\n2 1 2e-3\n3 1 0\n")
    assert list(sp.read_bits(f, 3)) == [0, 1, 1]
    with pytest.raises(sp.SpectrumError):
        sp.read_bits(f, 4)


def test_missing_file(tmp_path):
    with pytest.raises(sp.SpectrumError):
        sp.read_bits(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["1 0.5 0\n", "1 1\n", "x 1 0\n", "1 1 abc\n", ""])
def test_garbled_file(tmp_path, text):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    with pytest.raises(sp.SpectrumError):
        sp.read_bits(f)


def test_short_or_bad_sequence():
    with pytest.raises(sp.SpectrumError):
        sp.analyze(np.ones(10), FS, BAND, CYC)
    with pytest.raises(sp.SpectrumError):
        sp.analyze(np.full(N, np.nan), FS, BAND, CYC)
    with pytest.raises(sp.SpectrumError):
        sp.analyze(tone(0.7), FS, BAND, 600)            # tone outside the band


def test_worst_of_records_both_orders():
    a = {"sndr_db": 57.4, "thd_dbc": -66.0}
    b = {"sndr_db": 56.1, "thd_dbc": -68.5}
    c = {"sndr_db": 58.0, "thd_dbc": -64.2}
    for order in ([a, b, c], [c, b, a], [b, c, a]):
        w = sp.worst_of_records(order)
        assert w["sndr_db"] == 56.1          # the lowest SNDR, not the first or the last
        assert w["thd_dbc"] == -64.2         # the highest THD is the worst, not the most negative
        assert w["records"] == 3
        assert abs(w["sndr_mean_db"] - (57.4 + 56.1 + 58.0) / 3) < 1e-12


def test_worst_of_records_refuses_bad_input():
    with pytest.raises(sp.SpectrumError):
        sp.worst_of_records([{"sndr_db": 57.0, "thd_dbc": -66.0}])
    with pytest.raises(sp.SpectrumError):
        sp.worst_of_records([{"sndr_db": 57.0, "thd_dbc": -66.0}, {"thd_dbc": -66.0}])
    with pytest.raises(sp.SpectrumError):
        sp.worst_of_records([{"sndr_db": 57.0, "thd_dbc": -66.0}, {"sndr_db": "x", "thd_dbc": -66.0}])
    with pytest.raises(sp.SpectrumError):
        sp.worst_of_records([{"sndr_db": 57.0, "thd_dbc": -66.0}, {"sndr_db": float("nan"), "thd_dbc": 1}])


def test_median_db():
    assert sp.median_db([74.9, 77.0, 75.5, 76.2, 75.8]) == 75.8
    assert sp.median_db([77.0, 76.2, 75.8, 75.5, 74.9, 80.0]) == (75.8 + 76.2) / 2
    with pytest.raises(sp.SpectrumError):
        sp.median_db([75.0, 76.0, 77.0, 78.0])
    with pytest.raises(sp.SpectrumError):
        sp.median_db([75.0, 76.0, 77.0, 78.0, float("inf")])
