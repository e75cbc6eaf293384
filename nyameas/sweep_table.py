"""Table of a sweep's figures (make sensors, overload, power-blocks, gain-spread).

    python3 -m nyameas.sweep_table RUNS BENCH --figures NAME,NAME,... [--title TEXT]

RUNS is the --out folder of a `signoff sim`; each run of BENCH lies in RUNS/spec/BENCH/POINT/ (POINT:
the corner, then the --at parameters, as signoff names the folder). Each NAME is read from the run's
printed "name = number" lines (also ngspice's meas lines, "name = number from= ... to= ..."; run.log, then the post step's post.log; the last value printed under a
name counts). Prints a markdown table, one line per run, in the folders' order.

With --signed, a last column err_signed_pct = 100 (mean_y - gain_nom x mean_ratio) is added, the static
bench's error with its sign (err_fs_pct is its magnitude); the run must have printed all three.

Exits non-zero (after printing what it has, with MISSING in the empty cells) when RUNS holds no run of
BENCH, when a run has no run.log, or when a figure was not printed or is not a finite number.
"""

import argparse
import math
import os
import re
import sys

# "name = number", or ngspice's meas line "name = number from= ... to= ..."
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*(?:$|from=|targ=|at=)")


def figures(paths):
    """{name: value string} from 'name = number' lines of the files that exist, the last one winning."""
    out = {}
    for p in paths:
        if not os.path.isfile(p):
            continue
        with open(p, errors="replace") as f:
            for ln in f:
                m = FIGURE.match(ln)
                if m:
                    out[m.group(1).lower()] = m.group(2)
    return out


def number(text):
    try:
        v = float(text)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


SIGNED_FROM = ("mean_y", "gain_nom", "mean_ratio")


def sweep_table(runs, bench, names, signed=False):
    """(markdown lines, problems) for every run of bench under runs; with signed, the column
    err_signed_pct = 100 (mean_y - gain_nom mean_ratio) after the named figures."""
    folder = os.path.join(runs, "spec", bench)
    points = sorted(d for d in os.listdir(folder) if os.path.isdir(os.path.join(folder, d))) \
        if os.path.isdir(folder) else []
    problems = []
    if not points:
        problems.append(f"no run of {bench} in {folder}")
    head = list(names) + (["err_signed_pct"] if signed else [])
    lines = ["| run | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for pt in points:
        d = os.path.join(folder, pt)
        if not os.path.isfile(os.path.join(d, "run.log")):
            problems.append(f"{pt}: no run.log")
        got = figures([os.path.join(d, "run.log"), os.path.join(d, "post.log")])
        cells = []
        for n in names:
            v = number(got.get(n.lower()))
            if v is None:
                problems.append(f"{pt}: {n} not printed or not a number ({got.get(n.lower())!r})")
                cells.append("MISSING")
            else:
                cells.append(f"{v:.4g}")
        if signed:
            my, g, mr = (number(got.get(n)) for n in SIGNED_FROM)
            if None in (my, g, mr):
                problems.append(f"{pt}: no {'/'.join(SIGNED_FROM)} for err_signed_pct")
                cells.append("MISSING")
            else:
                cells.append(f"{100 * (my - g * mr):+.3f}")
        lines.append(f"| {pt} | " + " | ".join(cells) + " |")
    return lines, problems


def main(argv=None):
    p = argparse.ArgumentParser(prog="nyameas.sweep_table", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("bench")
    p.add_argument("--figures", required=True)
    p.add_argument("--title")
    p.add_argument("--signed", action="store_true", help="add err_signed_pct (static bench figures)")
    a = p.parse_args(argv)
    names = [n.strip() for n in a.figures.split(",") if n.strip()]
    if not names:
        print("sweep_table: no figure named", file=sys.stderr)
        return 2
    lines, problems = sweep_table(a.runs, a.bench, names, a.signed)
    if a.title:
        print(a.title)
        print()
    print("\n".join(lines))
    for pr in problems:
        print(f"sweep_table: {pr}", file=sys.stderr)
    return 2 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
