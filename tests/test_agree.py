"""Tests of nyameas.agree: the agreement figure, the worse of two points, and the deck it assembles."""
import math
from pathlib import Path

import pytest

from nyameas import agree
from nyameas.deck import read_deck

CASES = Path(__file__).parent / "cases" / "agree_deck"


def test_agreement_known_answer():
    # 0.50 against 0.49: 1 %FS (a factor of 100 or 2 off gives 0.01, 100 or 2)
    assert agree.agreement_pct(0.50, 0.49) == pytest.approx(1.0, abs=1e-9)
    assert agree.agreement_pct(0.49, 0.50) == pytest.approx(1.0, abs=1e-9)


def test_agreement_sign_counts():
    # means of opposite sign disagree by their sum, not by the difference of their sizes
    assert agree.agreement_pct(-0.5, 0.5) == pytest.approx(100.0)
    assert agree.agreement_pct(0.5, 0.5) == 0.0


def test_worst_point_both_orders():
    assert agree.worst_point({"m2g": 0.3, "p2g": 1.2}) == 1.2
    assert agree.worst_point({"p2g": 1.2, "m2g": 0.3}) == 1.2
    assert agree.worst_point({"m2g": 1.7, "p2g": 0.2}) == 1.7
    assert agree.worst_point({"p2g": 0.2, "m2g": 1.7}) == 1.7


@pytest.mark.parametrize("bad", [{}, {"m2g": float("nan"), "p2g": 0.1}, {"m2g": 0.1, "p2g": "1.0"},
                                 {"m2g": math.inf}])
def test_worst_point_refuses_missing_or_garbled(bad):
    with pytest.raises(agree.AgreeError):
        agree.worst_point(bad)


def test_point_names():
    assert agree.point_name(-2.0) == "m2g"
    assert agree.point_name(2.0) == "p2g"
    assert agree.point_name(0.5) == "p0_5g"


def test_set_param_exactly_one():
    text = "* t\n.param accel_g = 2\nnsen a b c d m accel_g={accel_g}\n"
    out = agree.set_param(text, "accel_g", -2.0)
    assert ".param accel_g = -2.0" in out and ".param accel_g = 2\n" not in out
    assert "accel_g={accel_g}" in out
    with pytest.raises(agree.AgreeError):
        agree.set_param("* t\n.param other = 1\n", "accel_g", 2)
    with pytest.raises(agree.AgreeError):
        agree.set_param(text + ".param accel_g = 3\n", "accel_g", 2)


def test_kit_cells_used_only(tmp_path):
    text = read_deck(CASES / "top.sp", root=tmp_path)
    cells = agree.kit_cells(text, CASES / "kitlib.spice")
    assert ".subckt sky130_fd_sc_hd__buf_1" in cells
    assert ".subckt sky130_fd_sc_hd__clkbuf_1" in cells
    assert "inv_1" not in cells
    assert cells.count(".ends") == 2


def test_kit_cells_missing_cell(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.kit_cells("xz a 0 0 v v y sky130_fd_sc_hd__nand2_1\n", CASES / "kitlib.spice")


def test_main_refuses_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert agree.main([]) != 0
