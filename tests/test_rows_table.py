"""Tests of doc/rows_table.py (the datasheet's table of every row at every corner), on small limits and
values files written inline."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("rows_table", os.path.join(ROOT, "doc", "rows_table.py"))
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[spec]]
name = "err"
figure = "static.err_fs_pct"
max = 3
unit = "%FS"
[[spec]]
name = "pm"
figure = "int1_ac.pm_deg"
min = 60
unit = "deg"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 54
unit = "dB"
corners = ["tt"]
"""


def files(tmp_path, rows):
    lim = tmp_path / "cfg.limits.toml"
    lim.write_text(LIMITS)
    val = tmp_path / "values.csv"
    val.write_text("row,where,value,unit,netlist\n" + "".join(r + "\n" for r in rows))
    return str(val), str(lim)


def lines(tmp_path, rows, capsys):
    val, lim = files(tmp_path, rows)
    assert rt.main(["--run", "RUN-X", "--values", val, "--limits", lim]) == 0
    return capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("order", [(1.5, 3.5), (3.5, 1.5)])
def test_worst_under_max_both_orders(tmp_path, capsys, order):
    out = lines(tmp_path, [f"err,tt accel_g={a},{v},%FS,layout" for a, v in zip((-2, 2), order)], capsys)
    row = [ln for ln in out if ln.startswith("| cfg:err ")][0]
    assert "| 3.5 (MISSES, worst of 2) |" in row
    assert row.endswith("| layout |")


@pytest.mark.parametrize("order", [(70.0, 65.0), (65.0, 70.0)])
def test_worst_under_min_both_orders(tmp_path, capsys, order):
    out = lines(tmp_path, [f"pm,ss_cold sample {i},{v},deg,layout" for i, v in enumerate(order)], capsys)
    row = [ln for ln in out if ln.startswith("| cfg:pm ")][0]
    assert "| not run | 65 (meets, worst of 2) |" in row


def test_model_source_and_corner_left_out(tmp_path, capsys):
    out = lines(tmp_path, ["sndr,tt,54.4,dB,schematic"], capsys)
    assert out[0] == "Rows at every corner, from RUN-X."
    row = [ln for ln in out if ln.startswith("| cfg:sndr ")][0]
    assert row == "| cfg:sndr | >= 54 dB | 54.4 (meets) | - | model |"


def test_missing_values_file_fails(tmp_path):
    _, lim = files(tmp_path, [])
    assert rt.main(["--run", "R", "--values", str(tmp_path / "none.csv"), "--limits", lim]) != 0


def test_garbled_value_fails(tmp_path):
    val, lim = files(tmp_path, ["err,tt,abc,%FS,layout"])
    assert rt.main(["--run", "R", "--values", val, "--limits", lim]) != 0


def test_wrong_columns_fail(tmp_path):
    val, lim = files(tmp_path, [])
    with open(val, "w") as f:
        f.write("row,value\nerr,1\n")
    assert rt.main(["--run", "R", "--values", val, "--limits", lim]) != 0


def test_stray_row_and_unknown_corner_fail(tmp_path):
    val, lim = files(tmp_path, ["nosuch,tt,1,x,layout"])
    assert rt.main(["--run", "R", "--values", val, "--limits", lim]) != 0
    val, lim = files(tmp_path, ["err,ff_hot,1,%FS,layout"])
    assert rt.main(["--run", "R", "--values", val, "--limits", lim]) != 0


def test_layout_note(tmp_path, capsys):
    val, lim = files(tmp_path, ["err,tt,1,%FS,schematic"])
    cfg = tmp_path / "cfg.toml"
    cfg.write_text('[[cell]]\nname = "int1"\nlayout = "x.gds"\n[[cell]]\nname = "other"\nschematic = "y"\n')
    assert rt.main(["--run", "R", "--values", val, "--limits", lim, "--config", str(cfg)]) == 0
    out = capsys.readouterr().out
    assert "int1 (" in out and "other (" not in out


def test_garbled_config_fails(tmp_path):
    val, lim = files(tmp_path, [])
    cfg = tmp_path / "cfg.toml"
    cfg.write_text("[[cell]\n")
    assert rt.main(["--run", "R", "--values", val, "--limits", lim, "--config", str(cfg)]) != 0
