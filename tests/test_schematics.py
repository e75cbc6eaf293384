"""The committed xschem sheets cells/*.sch are what tools/cir2sch.py draws from cells/*.cir."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRS = sorted((ROOT / "cells").glob("*.cir"))


def test_every_leaf_cell_has_a_device_list():
    assert {c.stem for c in CIRS} >= {"ota_fc", "cmfb_sc", "cf_array", "cap_bin3", "replica", "quantizer", "clkgen"}


@pytest.mark.parametrize("cir", CIRS, ids=[c.stem for c in CIRS])
def test_sheet_is_current(cir, tmp_path):
    out = tmp_path / f"{cir.stem}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools/cir2sch.py"), str(cir), "-o", str(out)], check=True)
    assert out.read_text() == cir.with_suffix(".sch").read_text(), f"run make sch: {cir.stem}.sch is stale"


def test_a_garbled_device_list_fails(tmp_path):
    bad = tmp_path / "bad.cir"
    bad.write_text(".subckt bad A B\nM1 A B nfet_01v8 W=1 L=0.15\n.ends\n")   # three nets for a MOSFET
    done = subprocess.run([sys.executable, str(ROOT / "tools/cir2sch.py"), str(bad)], capture_output=True, text=True)
    assert done.returncode != 0 and "MOSFET needs D G S B" in done.stderr
