#!/usr/bin/env python3
"""Writes the datasheet's table of every row at every corner (doc/datasheet.md, "Rows at every corner")
from a sign-off run's figures.

    python3 doc/rows_table.py --run "LABEL" [--values build/signoff/nyacap/spec/values.csv
        --limits signoff/nyacap.limits.toml --values build/signoff/int1/spec/values.csv
        --limits signoff/int1.limits.toml]

With --config signoff/NAME.toml (any number), a note under the table names the cells that those
configurations simulate from their layout ([[cell]] entries with a layout key): signoff's netlist
column of a kind-models configuration says "schematic" for every figure, while such a cell is simulated
extracted in every bench that instantiates it.

Each --values goes with the --limits of the same place (one configuration each; the defaults are the
two configurations above); a row is named CONFIG:ROW, CONFIG the limits file's name before ".limits".

Reads each values.csv that signoff writes (columns row, where, value, unit, netlist; `where` is the
corner, then any mismatch sample and `at` parameters) and the limits files (each [[spec]]'s name,
figure, min and/or max, unit, stretch; each [[corner]]'s name). Prints a markdown table with one line
per row of the limits files: the limit, and for each corner (a corner that the row's `corners` leaves
out says "-") the worst figure over that corner's
points (the largest for a row with a max, the least for a row with a min; with the number of points
when there are several) and whether it meets the limit, and the source of the figure: "model" for a
row whose figure comes from the real-number model (bench `model`), "model + transistors (...)" for
the agreement row, else signoff's netlist column (schematic, or the extracted layout). A row of the
limits that the run did not print says "not run". The heading line names the run.

Exits non-zero on a missing or unreadable file, a values.csv without the expected columns, a value that
is not a number, a figure of a row that no limits file holds, or a corner that no limits file names.
"""

import argparse
import csv
import math
import sys
import tomllib

COLUMNS = ("row", "where", "value", "unit", "netlist")


class RowsError(ValueError):
    """The run's figures or the limits cannot be read into the table."""


def read_limits(paths):
    """(rows, corners): rows in file order as dicts (config, name, figure, min, max, unit, stretch,
    corners), corner names."""
    rows, corners = [], []
    for p in paths:
        config = p.rsplit("/", 1)[-1].split(".limits")[0]
        try:
            with open(p, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise RowsError(f"limits {p}: {e}") from None
        for c in data.get("corner", []):
            if c["name"] not in corners:
                corners.append(c["name"])
        for s in data.get("spec", []):
            if "min" not in s and "max" not in s:
                raise RowsError(f"limits {p}: row {s.get('name')} has neither min nor max")
            rows.append({"config": config, "name": s["name"], "figure": s["figure"], "min": s.get("min"),
                         "max": s.get("max"), "unit": s.get("unit", ""),
                         "stretch": bool(s.get("stretch", False)), "corners": s.get("corners")})
    if not rows:
        raise RowsError("the limits files hold no [[spec]] row")
    return rows, corners


def read_values(paths, configs):
    """{(config, row): [(where, value, unit, netlist)]} from signoff's values.csv files, the i-th file
    belonging to configs[i]."""
    out = {}
    for p, config in zip(paths, configs):
        try:
            with open(p, newline="") as f:
                reader = csv.DictReader(f)
                if tuple(reader.fieldnames or ()) != COLUMNS:
                    raise RowsError(f"{p}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
                for i, r in enumerate(reader, start=2):
                    try:
                        v = float(r["value"])
                    except (TypeError, ValueError):
                        raise RowsError(f"{p} line {i}: value {r['value']!r} is not a number") from None
                    if not math.isfinite(v):
                        raise RowsError(f"{p} line {i}: value {r['value']!r} is not finite")
                    out.setdefault((config, r["row"]), []).append((r["where"], v, r["unit"], r["netlist"]))
        except OSError as e:
            raise RowsError(f"values {p}: {e}") from None
    return out


def worst(row, values):
    """The worst of values for a row: the largest under a max, the least under a min."""
    return max(values) if row["max"] is not None else min(values)


def meets(row, v):
    ok = True
    if row["max"] is not None:
        ok = ok and v <= row["max"]
    if row["min"] is not None:
        ok = ok and v >= row["min"]
    return ok


def source(row, netlists):
    bench = row["figure"].split(".")[0]
    nets = "/".join(sorted(netlists))
    if bench == "model":
        return "model"
    if bench == "agree":
        return f"model + transistors ({nets})"
    return nets


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row['unit']}" + (" (stretch)" if row["stretch"] else "")


def table(rows, corners, values, run):
    known = {(r["config"], r["name"]) for r in rows}
    stray = sorted(set(values) - known)
    if stray:
        raise RowsError(f"figures of rows that no limits file holds: {stray}")
    lines = [f"Rows at every corner, from {run}.", "",
             "| row | limit | " + " | ".join(corners) + " | source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        pts = values.get((row["config"], row["name"]), [])
        cells, nets = [], set()
        for c in corners:
            if row["corners"] is not None and c not in row["corners"]:
                cells.append("-")
                continue
            here = [(w, v, n) for (w, v, u, n) in pts if w.split()[0] == c]
            if not here:
                cells.append("not run")
                continue
            v = worst(row, [p[1] for p in here])
            nets.update(p[2] for p in here)
            mark = "meets" if meets(row, v) else "MISSES"
            n = f", worst of {len(here)}" if len(here) > 1 else ""
            cells.append(f"{v:.4g} ({mark}{n})")
        for (w, v, u, n) in pts:
            if w.split()[0] not in corners:
                raise RowsError(f"row {row['name']}: corner of {w!r} is not in the limits")
        src = source(row, nets) if nets else "-"
        lines.append(f"| {row['config']}:{row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {src} |")
    return "\n".join(lines)


def layout_note(configs):
    """A note naming the cells simulated from their layout in the given configuration files."""
    cells = []
    for p in configs:
        try:
            with open(p, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise RowsError(f"config {p}: {e}") from None
        cells += [f"{c['name']} ({p})" for c in data.get("cell", []) if "layout" in c]
    if not cells:
        return ""
    return ("\nSource: signoff's netlist column. Simulated from the extracted layout in every bench that "
            "instantiates them: " + ", ".join(cells) + "; every other cell from its schematic.")


def main(argv=None):
    p = argparse.ArgumentParser(prog="doc/rows_table.py", description=__doc__.splitlines()[0])
    p.add_argument("--run", required=True, help="the run that made the figures (named in the table)")
    p.add_argument("--values", action="append")
    p.add_argument("--limits", action="append")
    p.add_argument("--config", action="append", default=[])
    a = p.parse_args(argv)
    values_paths = a.values or ["build/signoff/nyacap/spec/values.csv", "build/signoff/int1/spec/values.csv"]
    limits_paths = a.limits or ["signoff/nyacap.limits.toml", "signoff/int1.limits.toml"]
    if len(values_paths) != len(limits_paths):
        print("rows_table: give one --limits for each --values", file=sys.stderr)
        return 2
    try:
        rows, corners = read_limits(limits_paths)
        configs = [p.rsplit("/", 1)[-1].split(".limits")[0] for p in limits_paths]
        text = table(rows, corners, read_values(values_paths, configs), a.run)
        note = layout_note(a.config)
        print(text + ("\n" + note if note else ""))
    except RowsError as e:
        print(f"rows_table: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
