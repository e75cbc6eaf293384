"""Tests of OTA1's double-sampled noise charge (nyameas.model_params.int1_noise_charge, read_spectrum)."""

import math

import numpy as np
import pytest

from nyameas.model_params import BlockRunError, int1_noise_charge, read_spectrum

T = 875e-9
CX, CF1 = 1.33e-12, 0.42e-12
K_P2 = CX * CF1 / (CX + CF1)          # P2 output density to charge


def grid(f1, f2, n=20001):
    return np.linspace(f1, f2, n)


def test_white_noise_adds_both_samples():
    # equal white charge densities over 0.1-200 MHz (wide against 1/T = 1.14 MHz): the two samples are independent,
    # E[q^2] = 2 S (f2 - f1); without the weight it would be 0, with S_a + S_b counted once more 4 S (f2 - f1)
    f = grid(1e5, 2e8, 400001)
    e = 20e-9
    q, qa, qb = int1_noise_charge(f, np.full_like(f, e), np.full_like(f, e * CX / K_P2), CX, CF1, T)
    s = (CX * e) ** 2
    assert qa == pytest.approx(math.sqrt(s * (f[-1] - f[0])), rel=1e-6)
    assert qb == pytest.approx(qa, rel=1e-6)
    assert q == pytest.approx(math.sqrt(2 * s * (f[-1] - f[0])), rel=0.01)


def test_flicker_noise_is_cancelled_below_one_over_t():
    # equal 1/f charge densities K/f over 10-100 kHz (f T << 1): E[q^2] = int K/f (2 pi f T)^2 df
    # = 2 pi^2 T^2 K (f2^2 - f1^2); without the weight it would be K ln(f2/f1), ~1e5 times more
    f = grid(1e4, 1e5)
    e_az = 1e-6 * np.sqrt(1e4 / f)
    q, qa, _ = int1_noise_charge(f, e_az, e_az * CX / K_P2, CX, CF1, T)
    k = (CX * 1e-6) ** 2 * 1e4
    assert qa == pytest.approx(math.sqrt(k * math.log(10)), rel=1e-3)
    assert q == pytest.approx(math.sqrt(2 * math.pi ** 2 * T ** 2 * k * (1e5 ** 2 - 1e4 ** 2)), rel=0.01)


def test_uncorrelated_part_counts_in_full_either_order():
    # one configuration silent: only the mismatch term is left, the other sample's variance in full, whichever it is
    f = grid(1e4, 1e7)
    e = np.full_like(f, 30e-9)
    q_a_only, qa, qb = int1_noise_charge(f, e, np.zeros_like(f), CX, CF1, T)
    assert qb == 0.0 and q_a_only == pytest.approx(qa, rel=1e-9)
    q_b_only, qa2, qb2 = int1_noise_charge(f, np.zeros_like(f), e, CX, CF1, T)
    assert qa2 == 0.0 and q_b_only == pytest.approx(qb2, rel=1e-9)
    assert qb2 == pytest.approx(K_P2 / CX * qa, rel=1e-9)      # the P2 density goes through Cf1's divider


def test_period_sets_the_weight():
    # a single tone-like band at 1/(2T): sin^2 = 1, weight 4 (the difference of opposite samples); at 1/T it is 0
    f = grid(0.5 / T * 0.999, 0.5 / T * 1.001, 201)
    e = np.full_like(f, 10e-9)
    q, qa, _ = int1_noise_charge(f, e, e * CX / K_P2, CX, CF1, T)
    assert q == pytest.approx(2 * qa, rel=1e-3)
    f = grid(1 / T * 0.999, 1 / T * 1.001, 201)
    q, qa, _ = int1_noise_charge(f, e[:201], e[:201] * CX / K_P2, CX, CF1, T)
    assert q < 0.01 * qa


@pytest.mark.parametrize("bad", [
    dict(t=0.0), dict(t=-T), dict(cf1=0.0), dict(shape=True), dict(falling=True)])
def test_bad_arguments_fail(bad):
    f = grid(1e4, 1e7, 11)
    e = np.full_like(f, 1e-8)
    e_p2 = e[:-1] if bad.get("shape") else e
    if bad.get("falling"):
        f = f[::-1]
    with pytest.raises(BlockRunError):
        int1_noise_charge(f, e, e_p2, CX, bad.get("cf1", CF1), bad.get("t", T))


def test_read_spectrum(tmp_path):
    p = tmp_path / "noise_az.txt"
    p.write_text(" frequency onoise_spectrum\n 1e4 2e-7\n 2e4 1e-7\n 4e4 5e-8\n")
    f, e = read_spectrum(str(p))
    assert list(f) == [1e4, 2e4, 4e4] and list(e) == [2e-7, 1e-7, 5e-8]


@pytest.mark.parametrize("text", [
    "",                                                    # empty
    " frequency onoise_spectrum\n 1e4 2e-7\n 2e4 1e-7\n",  # too short
    " frequency onoise_spectrum\n 1e4 2e-7\n 2e4 x\n 4e4 5e-8\n",          # garbled
    " frequency onoise_spectrum\n 2e4 2e-7\n 1e4 1e-7\n 4e4 5e-8\n",       # not rising
    " frequency onoise_spectrum\n 1e4 2e-7\n 2e4 -1e-7\n 4e4 5e-8\n",      # negative
    " frequency onoise_spectrum\n 1e4 2e-7\n 2e4 nan\n 4e4 5e-8\n",        # not finite
    " frequency onoise_spectrum\n 1e4 2e-7 1\n 2e4 1e-7 1\n 4e4 5e-8 1\n",  # three columns
])
def test_read_spectrum_garbled_fails(tmp_path, text):
    p = tmp_path / "noise_p2.txt"
    p.write_text(text)
    with pytest.raises(BlockRunError):
        read_spectrum(str(p))


def test_read_spectrum_missing_fails(tmp_path):
    with pytest.raises(BlockRunError):
        read_spectrum(str(tmp_path / "none.txt"))
