"""Tests of OTA1's noise charge device by device (nyameas.noise_contrib).

tests/cases/noise_contrib_az.txt and _p2.txt are ASCII raw files in ngspice's layout for the AZ and P2 runs, written
for these tests: three points (1, 2, 3 MHz), flat densities, four devices. AZ: pair M1 30 nV/sqrt(Hz) thermal and
40 nV/sqrt(Hz) 1/f (50 in all), pair M2 30, AZ switch 20, Cf1 switch 0; P2: Cf1 switch 50, the others 0. With one
sample silent a device keeps the other sample's charge in full, so each group's charge is known by hand:
C_X e sqrt(2 MHz) in AZ, C_X Cf1/(C_X + Cf1) e sqrt(2 MHz) in P2.
"""

import math
import os

import numpy as np
import pytest

from nyameas.noise_contrib import ContribError, contributions, device_densities, group_of, read_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")
AZ = os.path.join(CASES, "noise_contrib_az.txt")
P2 = os.path.join(CASES, "noise_contrib_p2.txt")
CX, CF1 = 1.33e-12, 0.42e-12
BW = math.sqrt(2e6)


def load(path):
    return device_densities(*read_raw(path))


def test_groups_known_answer():
    f, _, az = load(AZ)
    _, _, p2 = load(P2)
    g = contributions(f, az, p2, CF1, c_x=CX)
    # two pair devices, independent: variances add (50 and 30 nV -> sqrt(3400) nV); P2 silent
    assert g["pair"][0] == pytest.approx(CX * math.sqrt(50e-9 ** 2 + 30e-9 ** 2) * BW, rel=1e-6)
    assert g["pair"][1] == pytest.approx(g["pair"][0], rel=1e-9)
    assert g["pair"][2] == 0.0
    assert g["pair"][3] == pytest.approx(CX * 40e-9 * BW, rel=1e-6)          # the 1/f generator of M1 alone
    assert g["azswitch"][0] == pytest.approx(CX * 20e-9 * BW, rel=1e-6)      # 37.6 aC
    # the P2 density reaches the charge through Cf1's divider with C_X: 22.6 aC, not the AZ 66.5
    assert g["cf1switch"][0] == pytest.approx(CX * CF1 / (CX + CF1) * 50e-9 * BW, rel=1e-6)
    assert g["cf1switch"][1] == 0.0
    assert g["sinks"] == (0.0, 0.0, 0.0, 0.0)


def test_runs_swapped_move_each_device_to_the_other_sample():
    # the same files in the other order: the Cf1 switch now counts in AZ (full C_X), the pair in P2
    f, _, az = load(AZ)
    _, _, p2 = load(P2)
    g = contributions(f, p2, az, CF1, c_x=CX)
    assert g["cf1switch"][0] == pytest.approx(CX * 50e-9 * BW, rel=1e-6)
    assert g["pair"][0] == pytest.approx(CX * CF1 / (CX + CF1) * math.sqrt(3400) * 1e-9 * BW, rel=1e-6)


def test_group_patterns():
    assert group_of("xi1.xota.xm1") == "pair"
    assert group_of("xi1.xota.xm10") == "sinks"
    assert group_of("xi1.xota.xm4") == "sources"
    assert group_of("xi1.xota.xm21") == "otabias"
    assert group_of("xi1.xmazp") == "azswitch" and group_of("xi1.xmapn") == "azswitch"
    assert group_of("xi1.xmszp") == "azswitch" and group_of("xi1.xmspn") == "azswitch"
    assert group_of("xi1.xmdpp") == "azdummy"
    assert group_of("xi1.xmlp1") == "azchain" and group_of("xi1.xmln4") == "azchain"
    assert group_of("xi1.xminp") == "cf1switch" and group_of("xi1.xmipn") == "cf1switch"
    assert group_of("xi2.xota.xm1") == "int2"
    assert group_of("xb.xmb") == "biascell"
    assert group_of("xq.xm1") == "other"


def test_missing_file_fails(tmp_path):
    with pytest.raises(ContribError):
        read_raw(str(tmp_path / "none.raw"))


def test_truncated_values_fail(tmp_path):
    text = open(AZ).read()
    bad = tmp_path / "short.raw"
    bad.write_text(text[: len(text) - 40])
    with pytest.raises(ContribError):
        read_raw(str(bad))


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "garbled.raw"
    bad.write_text(open(AZ).read().replace("3.0000000000e-08", "3.0000000000e-0x", 1))
    with pytest.raises(ContribError):
        read_raw(str(bad))


def test_devices_not_adding_up_fail(tmp_path):
    # the total raised by 10 %: the devices no longer account for it
    names, data = read_raw(AZ)
    data = data.copy()
    data[:, names.index("onoise_spectrum")] *= 1.1
    with pytest.raises(ContribError):
        device_densities(names, data)


def test_no_device_vectors_fail():
    names, data = read_raw(AZ)
    keep = [k for k, n in enumerate(names) if not n.startswith("onoise.")]
    with pytest.raises(ContribError):
        device_densities([names[k] for k in keep], data[:, keep])


def test_device_in_one_run_only_fails():
    # the AZ switch left out of the P2 run (its density is zero there, so the total still adds up)
    names, data = read_raw(P2)
    keep = [k for k, n in enumerate(names) if "xmazp" not in n]
    f, _, p2 = device_densities([names[k] for k in keep], data[:, keep])
    _, _, az = load(AZ)
    with pytest.raises(ContribError):
        contributions(f, az, p2, CF1, c_x=CX)
    with pytest.raises(ContribError):
        contributions(f, p2, az, CF1, c_x=CX)


def test_plates_found_only_in_int1():
    from nyameas.noise_contrib import int1_has_plates
    schematic = ".subckt int1 VDD XP\nXMINP FP INE O1N VSS nfet\nXMINN FN INE O1P VSS nfet\n.ends\n"
    extracted = ".subckt int1 VDD XP\nX1 net_1 INE O1N VSS nfet\n.ends\n.subckt cf_array XP FP XN FN VSS\n.ends\n"
    assert int1_has_plates(schematic)
    assert not int1_has_plates(extracted)          # FN and FP only in another subcircuit
    with pytest.raises(ContribError):
        int1_has_plates(".subckt ota_fc A B\n.ends\n")
