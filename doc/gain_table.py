#!/usr/bin/env python3
"""Prints the datasheet's gain-code table (doc/datasheet.md, "Gain code"): for sensors of C0 = 320 to
375 fF in 5 fF steps, the code that puts a 4 g peak nearest -3 dBFS of the loop's range, from the
architecture's formula (architecture section 2), with the loop gain G of that code and the level of a
4 g peak. The table in the datasheet is this script's output; it reads nothing and simulates nothing.

    code = round(C0 (K / G* - 1) / LSB), clipped to 0..7,   G* = 10^(-3/20) 2 C0 / (4 g x 4.5 fF/g)
    G    = K 2 C0 / (2 C0 + 2 code LSB),                    K = 2 A / d - 1
    level of a 4 g peak = 20 log10(G x 18 fF / (2 C0))     (x/d0 = (C+ - C-)/(C+ + C-) ~ 18 fF / 2 C0)

With --units CORNER=FF,... (the gain array's unit capacitance at each corner, from `make gain-spread`),
it also prints the spread table: G of each code in use with the corner's unit (the sensor is off chip
and does not move), its change against the nominal G, and the static error that change makes at 2 g
(G x/d0 = G x 9 fF / (2 C0)), in %FS.

    python3 doc/gain_table.py [--units tt=9.98,ss_cold=11.2,ff_hot=8.9]
"""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the project's nyameas, run from anywhere
from nyameas.bitstream import nominal_gain  # noqa: E402

A, D, LSB, SENS, PEAK_G = 1.4, 0.092, 10e-15, 4.5e-15, 4.0
K = 2 * A / D - 1


def gain(c0, code, unit=LSB):
    """G of a code with a gain-array unit (nyameas.bitstream.nominal_gain)."""
    return nominal_gain(code, c0, A, D, unit)


def code_for(c0):
    g_star = 10 ** (-3 / 20) * 2 * c0 / (PEAK_G * SENS)
    return min(7, max(0, round(c0 * (K / g_star - 1) / LSB)))


def level_dbfs(c0, code):
    return 20 * math.log10(gain(c0, code) * PEAK_G * SENS / (2 * c0))


def spread(units):
    print("| C0 (fF) | code | G nominal | " + " | ".join(f"G {c} ({u:.2f} fF unit)" for c, u in units.items())
          + " | error at 2 g, worst (%FS) |")
    print("|---|---|---|" + "---|" * len(units) + "---|")
    for c0_ff in range(320, 376, 5):
        c0 = c0_ff * 1e-15
        code = code_for(c0)
        g0 = gain(c0, code)
        cells, worst = [], 0.0
        for u in units.values():
            g = gain(c0, code, u * 1e-15)
            rel = g / g0 - 1
            worst = max(worst, abs(rel) * g0 * 2 * SENS / (2 * c0) * 100)
            cells.append(f"{g:.2f} ({100 * rel:+.2f} %)")
        print(f"| {c0_ff} | {code} | {g0:.2f} | " + " | ".join(cells) + f" | {worst:.2f} |")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--units", help="CORNER=FF,... the gain array's unit at each corner")
    a = ap.parse_args()
    units = {}
    if a.units:
        for item in a.units.split(","):
            name, _, val = item.partition("=")
            units[name] = float(val)
    print(f"K = 2A/d - 1 = {K:.2f} (A = {A} V, d = {D * 1e3:.0f} mV), LSB = {LSB * 1e15:.0f} fF")
    print()
    print("| C0 (fF) | code GAIN[2:0] | Cg (fF) | G | 4 g peak (dBFS) |")
    print("|---|---|---|---|---|")
    for c0_ff in range(320, 376, 5):
        c0 = c0_ff * 1e-15
        c = code_for(c0)
        print(f"| {c0_ff} | {c} ({c:03b}) | {c * 10} | {gain(c0, c):.1f} | {level_dbfs(c0, c):.1f} |")
    if units:
        print()
        spread(units)


if __name__ == "__main__":
    main()
