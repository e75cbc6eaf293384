#!/usr/bin/env python3
"""Prints the datasheet's gain-code table (doc/datasheet.md, "Gain code"): for sensors of C0 = 320 to
375 fF in 5 fF steps, the code that puts a 4 g peak nearest -3 dBFS of the loop's range, from the
architecture's formula (architecture section 2), with the loop gain G of that code and the level of a
4 g peak. The table in the datasheet is this script's output; it reads nothing and simulates nothing.

    code = round(C0 (K / G* - 1) / LSB), clipped to 0..7,   G* = 10^(-3/20) 2 C0 / (4 g x 4.5 fF/g)
    G    = K 2 C0 / (2 C0 + 2 code LSB),                    K = 2 A / d - 1
    level of a 4 g peak = 20 log10(G x 18 fF / (2 C0))     (x/d0 = (C+ - C-)/(C+ + C-) ~ 18 fF / 2 C0)
"""
import math

A, D, LSB, SENS, PEAK_G = 1.4, 0.092, 10e-15, 4.5e-15, 4.0
K = 2 * A / D - 1


def gain(c0, code):
    return K * 2 * c0 / (2 * c0 + 2 * code * LSB)


def code_for(c0):
    g_star = 10 ** (-3 / 20) * 2 * c0 / (PEAK_G * SENS)
    return min(7, max(0, round(c0 * (K / g_star - 1) / LSB)))


def level_dbfs(c0, code):
    return 20 * math.log10(gain(c0, code) * PEAK_G * SENS / (2 * c0))


def main():
    print(f"K = 2A/d - 1 = {K:.2f} (A = {A} V, d = {D * 1e3:.0f} mV), LSB = {LSB * 1e15:.0f} fF")
    print("| C0 (fF) | code GAIN[2:0] | Cg (fF) | G | 4 g peak (dBFS) |")
    print("|---|---|---|---|---|")
    for c0_ff in range(320, 376, 5):
        c0 = c0_ff * 1e-15
        c = code_for(c0)
        print(f"| {c0_ff} | {c} ({c:03b}) | {c * 10} | {gain(c0, c):.1f} | {level_dbfs(c0, c):.1f} |")


if __name__ == "__main__":
    main()
