"""Tests of nyameas.noise_check: int1's device groups, the densities read from .noise runs, trrandom's sigma, the
held sources' spectrum, and the charge a sample read from the transient."""

import math
from pathlib import Path

import numpy as np
import pytest

from nyameas import noise_check as nc
from nyameas.deck import read_deck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# ---- int1's devices

def test_groups_of_a_small_int1():
    mos = nc.int1_mosfets((CASES / "noise_check_int1.spice").read_text())
    groups = nc.device_groups(mos)
    # OTA1's two input devices, through its child cell, named as ngspice names them in .noise output
    assert sorted(groups["ota"]) == ["m.xi1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
                                     "m.xi1.xota.xm2.msky130_fd_pr__nfet_01v8_lvt"]
    # each transmission gate's two devices, whichever way round drain and source are written
    assert sorted(groups["azp"]) == ["m.xi1.xmapp.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xi1.xmazp.msky130_fd_pr__nfet_01v8_lvt"]
    assert sorted(groups["azn"]) == ["m.xi1.xmapn.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xi1.xmazn.msky130_fd_pr__nfet_01v8_lvt"]
    assert sorted(groups["cfp"]) == ["m.xi1.xminp.msky130_fd_pr__nfet_01v8_lvt",
                                     "m.xi1.xmipp.msky130_fd_pr__pfet_01v8_lvt"]
    assert len(groups["cfn"]) == 2
    # the dummy (channel XP-XP) and the CMFB's switches (gates are phases through its ports) are in no group
    every = [n for g in groups.values() for n in g]
    assert not any("xmdp" in n or ".xcm." in n for n in every)
    # the CMFB's child nets are named by their path, its port nets by int1's
    nets = {m[0]: m for m in mos}
    assert nets["m.xi1.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt"][2:] == ("o1p", "in", "xcm.tp")


def test_groups_of_a_two_step_autozero():
    groups = nc.device_groups(nc.int1_mosfets((CASES / "noise_check_int1_two_step.spice").read_text()))
    # both transmission gates of each side's autozero, the wide one on AZA and the small one on AZAL
    assert sorted(groups["azp"]) == ["m.xi1.xmapp.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xi1.xmazp.msky130_fd_pr__nfet_01v8_lvt",
                                     "m.xi1.xmspp.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xi1.xmszp.msky130_fd_pr__nfet_01v8_lvt"]
    assert len(groups["azn"]) == 4 and len(groups["cfp"]) == 2
    # the delay chain is neither a switch nor OTA1: OTA1 is still its two input devices
    assert sorted(groups["ota"]) == ["m.xi1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
                                     "m.xi1.xota.xm2.msky130_fd_pr__nfet_01v8_lvt"]


def test_autozero_without_its_pmos_fails():
    # both PMOS of the XP side's autozero moved off its channel: three NMOS fingers' worth is no transmission gate
    text = (CASES / "noise_check_int1_two_step.spice").read_text()
    text = text.replace("XMSPP XP AZALB O1N", "XMSPP XP AZALB O1X").replace("XMAPP O1N AZAB XP", "XMAPP O1X AZAB XP")
    with pytest.raises(nc.NoiseCheckError, match="azp: 2 transistors found"):
        nc.device_groups(nc.int1_mosfets(text))


def test_fingers_of_an_extracted_switch_are_one_group():
    # an extraction writes each finger of the nf=2 wide switch as a device of its own
    text = (CASES / "noise_check_int1_two_step.spice").read_text().replace(
        "XMAPP O1N AZAB XP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 m=1",
        "XMAPP O1N AZAB XP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 m=1\n"
        "XMAPP2 XP AZAB O1N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 m=1")
    groups = nc.device_groups(nc.int1_mosfets(text))
    assert len(groups["azp"]) == 5 and len(groups["azn"]) == 4


def test_missing_cf1_switch_fails():
    text = (CASES / "noise_check_int1.spice").read_text().replace("XMINP FP INE O1N", "XMINP FX INE O1N")
    with pytest.raises(nc.NoiseCheckError, match="cfp"):
        nc.device_groups(nc.int1_mosfets(text))


def test_unknown_element_or_no_int1_fails():
    text = (CASES / "noise_check_int1.spice").read_text()
    with pytest.raises(nc.NoiseCheckError, match="kind"):
        nc.int1_mosfets(text.replace("Cw0 XP VSS 1f", "L1 XP VSS 1n"))
    with pytest.raises(nc.NoiseCheckError, match="no subcircuit"):
        nc.int1_mosfets(text.replace(".subckt int1", ".subckt int9"))


# ---- the fixed-state runs

def test_referred_density_known_answer():
    t = nc.read_noise_table(CASES / "noise_check_table.txt")
    devs = ["m.xi1.xa.msky130_fd_pr__nfet_01v8", "m.xi1.xb.msky130_fd_pr__pfet_01v8"]
    # 6 and 8 nV at the output add to 10 nV; |H| = 2 (then 4 at 1 MHz): 5 nV (2.5 nV) at the input
    e = nc.referred_density(t, devs)
    assert e == pytest.approx([5e-9, 5e-9, 2.5e-9], rel=1e-9)
    assert nc.referred_density(t, devs[:1]) == pytest.approx([3e-9, 3e-9, 1.5e-9], rel=1e-9)
    with pytest.raises(nc.NoiseCheckError, match="no noise vector"):
        nc.referred_density(t, ["m.xi1.xc.msky130_fd_pr__nfet_01v8"])


@pytest.mark.parametrize("name", ["noise_check_table_garbled.txt", "no_such_table.txt", "noise_check_int1.spice"])
def test_bad_tables_fail(name):
    with pytest.raises(nc.NoiseCheckError):
        nc.read_noise_table(CASES / name)


def test_white_level_is_the_floor_in_the_band():
    f = np.logspace(4, 10, 121)
    h = 1.0 / np.sqrt(1 + (f / 30e6) ** 2)               # 3 dB at 30 MHz
    e = 20e-9 * np.sqrt(1 + 1e6 / f)                     # 1/f corner 1 MHz over a 20 nV floor
    e = e * (1 + (f / 100e6) ** 2)                       # rising above the band
    e[f > 3e9] = 1e-12                                   # a low value outside the band is not taken
    # the floor, 20 nV within the grid's steps and the slopes either side (21.1 nV on this grid), not 1e-12
    assert nc.white_level(e, h) == pytest.approx(20e-9, rel=0.07)
    # the least value wherever it lies in the band, first or last
    flat = np.full_like(f, 5e-9)
    low_first, low_last = flat.copy(), flat.copy()
    low_first[0], low_last[np.nonzero(h >= h.max() / math.sqrt(2))[0][-1]] = 4e-9, 3e-9
    assert nc.white_level(low_first, h) == 4e-9
    assert nc.white_level(low_last, h) == 3e-9
    with pytest.raises(nc.NoiseCheckError):
        nc.white_level(e[:10], h)


# ---- the injected sources

def test_sigma_known_answer():
    assert nc.sigma(20e-9, 1e-9) == pytest.approx(20e-9 / math.sqrt(2e-9), rel=1e-12)   # 4.472e-4 V
    assert nc.sigma(20e-9, 1e-9) == pytest.approx(4.4721e-4, rel=1e-4)
    with pytest.raises(nc.NoiseCheckError):
        nc.sigma(-1.0)


def test_held_gaussian_sequence_has_the_density():
    # a Gaussian value held for ts with nc.sigma: its one-sided density well below 1/ts is the one asked for
    # (a factor of 2 in sigma's variance would read 41 % off)
    ts, dens, os_ = 1e-9, 20e-9, 8
    rng = np.random.default_rng(3)
    x = np.repeat(rng.normal(0.0, nc.sigma(dens, ts), 2 ** 17), os_)     # held, sampled at ts/8
    dt, nseg = ts / os_, 2 ** 12
    segs = x[: x.size // nseg * nseg].reshape(-1, nseg)
    p = np.mean(np.abs(np.fft.rfft(segs * np.hanning(nseg), axis=1)) ** 2, axis=0)
    psd = 2 * p * dt / np.sum(np.hanning(nseg) ** 2)
    fr = np.fft.rfftfreq(nseg, dt)
    band = (fr > 5e6) & (fr < 50e6)
    assert math.sqrt(np.mean(psd[band])) == pytest.approx(dens, rel=0.05)
    # and the held spectrum's sinc^2 at half the hold rate, as injected_density has it
    near = np.abs(fr - 0.5 / ts) < 10e6
    assert math.sqrt(np.mean(psd[near])) == pytest.approx(dens * 2 / math.pi, rel=0.1)


def test_injected_density_known_answer():
    f = np.array([1e3, 0.5e9, 1e9])
    out = nc.injected_density(f, [(3.0, np.ones(3)), (4.0, np.full(3, 1.0))], ts=1e-9)
    # 3 and 4 add to 5; sinc^2 of the held sources: 1, (2/pi)^2, 0
    assert out == pytest.approx([5.0, 5.0 * 2 / math.pi, 0.0], abs=1e-9)
    out = nc.injected_density(f, [(3.0, np.full(3, 2.0))], ts=1e-9)
    assert out[0] == pytest.approx(6.0)
    with pytest.raises(nc.NoiseCheckError):
        nc.injected_density(f, [(1.0, np.ones(2))])


# ---- the transient

def synthetic_run(charges, cf1=0.4e-12, vdd=1.8, period=1e-6, dt=5e-9):
    """AZA high over the first 125 ns of each sample; x1c steps by q/cf1 in P2 of each sample (at 600 ns) and
    carries a disturbance during AZ that must not be read (XP moving)."""
    n = len(charges) + 3
    t = np.arange(0.0, n * period, dt)
    phase = np.mod(t, period)
    aza = np.where(phase < 125e-9, vdd, 0.0)
    x = np.zeros_like(t)
    for k, q in enumerate(charges):
        x[t >= (k + 1) * period + 600e-9] += q / cf1
    x += np.where(phase < 60e-9, 0.01, 0.0)
    return t, x, aza


def test_sample_charges_known_answer():
    qs = [100e-18, -250e-18, 300e-18, 0.0, -50e-18]
    t, x, aza = synthetic_run(qs)
    q = nc.sample_charges(t, x, aza, 1.8, 0.4e-12, skip=1, n=len(qs))
    assert q == pytest.approx(qs, abs=1e-21)                   # the sign as x1c moves
    rms, mean = nc.rms_about_mean(q)
    assert mean == pytest.approx(np.mean(qs), abs=1e-21)
    assert rms == pytest.approx(np.std(qs, ddof=1), rel=1e-9)
    # a run with too few autozeros fails
    with pytest.raises(nc.NoiseCheckError, match="autozero edges"):
        nc.sample_charges(t, x, aza, 1.8, 0.4e-12, skip=1, n=len(qs) + 3)


def test_az_ends_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    aza = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert nc.az_ends(t, aza, 1.8) == pytest.approx([2.5])


def test_rms_refuses_short_or_garbled():
    with pytest.raises(nc.NoiseCheckError):
        nc.rms_about_mean([1.0])
    with pytest.raises(nc.NoiseCheckError):
        nc.rms_about_mean([1.0, float("nan"), 2.0])
    assert nc.rms_about_mean([1.0, 3.0]) == pytest.approx((math.sqrt(2.0), 2.0))


@pytest.mark.parametrize("name", ["noise_check_tran_garbled.txt", "no_such_run.txt"])
def test_bad_transient_files_fail(name):
    with pytest.raises(nc.NoiseCheckError):
        nc.read_tran(CASES / name)


# ---- the decks

def test_decks_take_the_parameters_once():
    tran = read_deck(ROOT / "benches" / "noise_check_tran.sp")
    body = nc.with_sources(tran, {"sig_ota": 4.5e-4})
    assert ".param sig_ota = 0.00045 sig_azp = 0 sig_azn = 0 sig_cfp = 0 sig_cfn = 0" in body
    assert ".param nc_ts = 1e-09 nc_td = 3.7e-10" in body
    body = nc.set_line(body, r"^set rndseed=\d+$", "set rndseed=7")
    assert "set rndseed=7\nsetseed $rndseed\n" in body and "set rndseed=1\n" not in body
    ac = read_deck(ROOT / "benches" / "noise_check_ac.sp")
    assert nc.set_line(ac, r"^set nc_vecs = .*$", "set nc_vecs = ( a b )").count("set nc_vecs = ( a b )") == 1
    with pytest.raises(nc.NoiseCheckError, match="0 lines"):
        nc.set_line(ac, r"^\.param nc_tstop_us = .*$", ".param nc_tstop_us = 3")


# ---- the formula's grid and the pooled figure

def test_fine_grid_resolves_the_double_sampling_weight():
    # equal white charge densities S on both samples over 10 kHz - 100 MHz: exactly
    # E[q^2] = int 4 S sin^2(pi f T) df = 2 S [(f2 - f1) - (sin(2 pi f2 T) - sin(2 pi f1 T)) / (2 pi T)]
    from nyameas.model_params import int1_noise_charge
    t, cx, cf1 = 875e-9, 1.33e-12, 0.42e-12
    k_p2 = cx * cf1 / (cx + cf1)
    e = 20e-9
    f_log = np.logspace(4, 8, 81)                          # 20 points a decade, as the runs' grid
    f_fine = nc.fine_grid(f_log, t)
    assert f_fine[1] - f_fine[0] == pytest.approx(1 / (50 * t))
    s = (cx * e) ** 2
    f1, f2 = f_fine[0], f_fine[-1]
    exact = math.sqrt(2 * s * ((f2 - f1) - (math.sin(2 * math.pi * f2 * t) - math.sin(2 * math.pi * f1 * t))
                               / (2 * math.pi * t)))
    q_fine = int1_noise_charge(f_fine, np.full_like(f_fine, e), np.full_like(f_fine, e * cx / k_p2), cx, cf1, t)[0]
    assert q_fine == pytest.approx(exact, rel=2e-3)
    # the log grid samples the weight more coarsely than its period above ~10 MHz: it misses by more than 2 %
    q_log = int1_noise_charge(f_log, np.full_like(f_log, e), np.full_like(f_log, e * cx / k_p2), cx, cf1, t)[0]
    assert abs(q_log / exact - 1) > 0.02


def test_resampled_is_exact_for_a_power_law():
    f = np.logspace(4, 10, 121)
    f_new = np.linspace(2e4, 9e9, 1001)
    (level, h), = nc.resampled(f, [(3.0, 1e6 / f)], f_new)
    assert level == 3.0 and h == pytest.approx(1e6 / f_new, rel=1e-9)
    with pytest.raises(nc.NoiseCheckError):
        nc.resampled(f, [(1.0, np.zeros_like(f))], f_new)


def test_pooled_rms_both_orders():
    assert nc.pooled_rms([3.0, 4.0], 257) == pytest.approx((math.sqrt(12.5), 512))
    assert nc.pooled_rms([4.0, 3.0], 257) == pytest.approx((math.sqrt(12.5), 512))
    with pytest.raises(nc.NoiseCheckError):
        nc.pooled_rms([], 10)
