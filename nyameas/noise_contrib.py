"""OTA1's noise charge device by device (command bench `noise_contrib`; architecture section 6, R20).

At the corner signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, in SIGNOFF_DIR) it runs the circuit of
benches/model_noise.sp (int1 and int2 at fixed switch states, as the model bench does) with its .control part
replaced by two .noise runs that keep every device's contribution (ngspice's points-per-summary argument):
    AZ: density of V(XP) - V(XN), OTA1 in unity gain through its autozero switches;
    P2: density of V(O1P) - V(O1N), OTA1 integrating on Cf1 (the model bench's P2 figure);
    P2C: density of V(FN) - V(FP), Cf1's bottom plates in the same P2 state;
each written as an ASCII raw file, and benches/model_caps.sp for Cf1. For every device it takes the pair of
densities (AZ, P2) through nyameas.model_params.int1_noise_charge, the autozero's double-sampling weight that
the model bench applies to the totals, and adds the variances of the devices of each group below. The noise of
different devices is independent, so the groups' variances add up to the sum over devices; that sum and the
model bench's figure from the totals (q_int1) are both printed, and differ where one device reaches the two
samples with different shapes.

Which P2 density. The charge Cf1 keeps when its switch opens is Cf1 (V(XP) - V(FP)) = -C_ser V(FP) per side (XP
holds its charge in P2: C_X V(XP) + Cf1 (V(XP) - V(FP)) is constant), C_ser = C_X Cf1/(C_X + Cf1). The model bench
reads V(O1P) - V(O1N) instead, which equals V(FN) - V(FP) for every source but the Cf1 switches themselves, whose
4kTR lies between O1 and F: with the load capacitors on O1 the outputs stay quiet while F carries the switch's
noise. The groups are given from the P2C run (the charge Cf1 keeps), the totals from both runs.

Printed, in aC rms a sample: q_GROUP_cds_ac (double-sampled, the charge the integrator keeps), q_GROUP_az_ac and
q_GROUP_p2_ac (either sample alone), q_GROUP_flicker_ac (the double-sampled charge of the group's 1/f generators
alone), all with the P2C density; q_sum_ac (their sum); q_int1_ac, q_az_ac, q_p2_ac of the totals with the P2
density (the model bench's figures); q_int1_cf1_ac, q_p2_cf1_ac with the P2C density; cf1_ff.

Any failure exits non-zero: ngspice, a raw file missing or garbled, a device in one run and not the other, device
densities that do not add up to the total, or an int1 without the nets FN and FP (an extraction that does not keep
their names: run the bench on int1's schematic then). Figures are an estimate from .noise at fixed switch states:
ngspice has no periodic noise analysis.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from nyameas.deck import DeckError, read_deck
from nyameas.model_params import (C_X_NOISE, ROOT, T_CDS, BlockRunError, int1_noise_charge, need, run_deck)

# Groups in the order printed; a device goes to the first group whose pattern matches its instance path
# (ngspice's, lower case, without the leading 'm.' and the model's own name).
GROUPS = [
    ("pair", r"^xi1\.xota\.xm[12]$"),
    ("tail", r"^xi1\.xota\.xm3$"),
    ("sources", r"^xi1\.xota\.xm[45]$"),
    ("pcascodes", r"^xi1\.xota\.xm[67]$"),
    ("ncascodes", r"^xi1\.xota\.xm[89]$"),
    ("sinks", r"^xi1\.xota\.xm1[01]$"),
    ("otabias", r"^xi1\.xota\.xm(1[2-9]|2[0-9])$"),
    ("cmfb", r"^xi1\.xcm\."),
    ("azswitch", r"^xi1\.xm[as][zp][pn]$"),     # the wide switch (AZA) and the small one (AZAL), in parallel in AZ
    ("azdummy", r"^xi1\.xmd"),
    ("azchain", r"^xi1\.xml[pn][1-4]$"),        # the chain that makes AZAL from AZA
    ("cf1switch", r"^xi1\.xmi[np][pn]$"),
    ("bleed", r"^xi1\.xmb"),
    ("biascell", r"^xb\."),
    ("int2", r"^xi2\."),
    ("other", r"."),
]

CONTROL = """.control
set num_threads=1
set filetype=ascii
noise v(xp,xn) vcm dec 20 10k 10g 1
setplot noise1
write noise_az.raw
alter vcaz dc = 0
alter vcin dc = 1
noise v(o1p,o1n) vcm dec 20 10k 10g 1
setplot noise3
write noise_p2.raw
noise v(xi1.fn,xi1.fp) vcm dec 20 10k 10g 1
setplot noise5
write noise_p2c.raw
.endc
.end
"""



class ContribError(RuntimeError):
    """The contributor runs failed or their output can't be read."""


def read_raw(path):
    """(names, data) of an ngspice ASCII raw file with one plot: names in file order, data[point, variable]. Raises
    ContribError if the file is missing, not ASCII raw, or short of the points or values its header announces."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as error:
        raise ContribError(f"{path}: {error}")
    nvars = npts = None
    names = []
    i = 0
    try:
        while i < len(lines):
            line = lines[i]
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":", 1)[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":", 1)[1])
            elif line.startswith("Variables:"):
                if nvars is None:
                    raise ContribError(f"{path}: 'Variables:' before 'No. Variables:'")
                for k in range(nvars):
                    i += 1
                    parts = lines[i].split()
                    if len(parts) < 2 or int(parts[0]) != k:
                        raise ContribError(f"{path}: variable line {k} garbled: {lines[i]!r}")
                    names.append(parts[1])
            elif line.startswith("Values:"):
                i += 1
                break
            i += 1
        else:
            raise ContribError(f"{path}: no 'Values:' section")
        if not nvars or not npts:
            raise ContribError(f"{path}: no variable or point count")
        tokens = " ".join(lines[i:]).split()
        if len(tokens) != npts * (nvars + 1):
            raise ContribError(f"{path}: {len(tokens)} values, expected {npts * (nvars + 1)}")
        table = np.array(tokens, dtype=float).reshape(npts, nvars + 1)
    except (ValueError, IndexError) as error:
        raise ContribError(f"{path}: garbled: {error}")
    if not np.array_equal(table[:, 0], np.arange(npts)):
        raise ContribError(f"{path}: point indices out of order")
    return names, table[:, 1:]


def device_densities(names, data):
    """(frequency, total density, {device: (density, {generator: density})}) of a noise1 plot with per-device
    vectors (V/sqrt(Hz)). Raises ContribError if a vector is missing, a density is negative or not finite, or the
    devices' densities do not add up (in power) to the total within 0.1 %."""
    idx = {n: k for k, n in enumerate(names)}
    for need_name in ("frequency", "onoise_spectrum"):
        if need_name not in idx:
            raise ContribError(f"no vector '{need_name}'")
    f = data[:, idx["frequency"]]
    total = data[:, idx["onoise_spectrum"]]
    # every onoise.* vector is a device's total or one of its generators (the total's name plus one field)
    vectors = [n for n in names if n.startswith("onoise.")]
    known = set(vectors)
    generators = {n for n in vectors if n.rsplit(".", 1)[0] in known}
    devices = {}
    for name in vectors:
        if name in generators:
            continue
        prefix = name + "."
        gens = {g[len(prefix):]: data[:, idx[g]] for g in generators if g.startswith(prefix)}
        path = name[len("onoise."):]
        path = path[2:] if path.startswith("m.") else path
        devices[path.rsplit(".", 1)[0] if gens else path] = (data[:, idx[name]], gens)
    if not devices:
        raise ContribError("no per-device noise vectors (the .noise run needs its points-per-summary argument)")
    stack = np.array([d for d, _ in devices.values()])
    if not (np.all(np.isfinite(stack)) and np.all(stack >= 0) and np.all(np.isfinite(total))):
        raise ContribError("a device density is negative or not finite")
    power = np.sum(stack ** 2, axis=0)
    if not np.allclose(power, total ** 2, rtol=1e-3, atol=0):
        worst = np.max(np.abs(power / np.maximum(total ** 2, 1e-300) - 1))
        raise ContribError(f"device densities do not add up to the total (worst {worst:.2%})")
    return f, total, devices


def group_of(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def contributions(f, az, p2, cf1, c_x=C_X_NOISE, t_cds=T_CDS):
    """Per-group charges (C rms): {group: (q_cds, q_az, q_p2, q_flicker)}, each the root of the sum of its devices'
    variances; az and p2 are device_densities' dicts on the grid f. Raises ContribError if the two runs do not
    hold the same devices."""
    if set(az) != set(p2):
        raise ContribError(f"devices in one run only: {sorted(set(az) ^ set(p2))[:5]}")
    var = {name: np.zeros(4) for name, _ in GROUPS}
    for path, (e_a, g_a) in az.items():
        e_b, g_b = p2[path]
        q = int1_noise_charge(f, e_a, e_b, c_x, cf1, t_cds)
        fl_a = g_a.get("1overf", np.zeros_like(e_a))
        fl_b = g_b.get("1overf", np.zeros_like(e_b))
        q_fl = int1_noise_charge(f, fl_a, fl_b, c_x, cf1, t_cds)[0]
        var[group_of(path)] += np.array([q[0], q[1], q[2], q_fl]) ** 2
    return {name: tuple(math.sqrt(v) for v in var[name]) for name, _ in GROUPS}


def compose(header, netlist, out_path):
    """The contributor deck: the circuit of benches/model_noise.sp with CONTROL in place of its .control part."""
    try:
        body = read_deck(os.path.join(ROOT, "benches", "model_noise.sp"))
    except DeckError as error:
        raise ContribError(f"model_noise: {error}")
    m = re.search(r"^\.control\b", body, re.M | re.I)
    if not m:
        raise ContribError("benches/model_noise.sp has no .control part")
    with open(out_path, "w") as f:
        f.write("* noise_contrib: benches/model_noise.sp's circuit, per-device .noise in AZ and P2\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(body[:m.start()])
        f.write(CONTROL)


def int1_has_plates(netlist_text):
    """True if the .subckt int1 of a netlist text names the nets FN and FP (Cf1's bottom plates), which the P2C run
    probes as xi1.fn and xi1.fp. Raises ContribError if the netlist holds no .subckt int1."""
    m = re.search(r"^\.subckt\s+int1\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ContribError("the netlist has no .subckt int1")
    body = m.group(0)
    return all(re.search(r"(^|\s)" + n + r"(\s|$)", body, re.M | re.I) for n in ("FN", "FP"))


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    env = os.environ
    if not workdir or not env.get("SIGNOFF_HEADER") or not env.get("SIGNOFF_NETLIST"):
        print("noise_contrib: no SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        with open(env["SIGNOFF_NETLIST"]) as f:
            if not int1_has_plates(f.read()):
                raise ContribError("int1 in this netlist has no nets FN and FP (an extracted int1 without their "
                                   "names): run the bench on int1's schematic (a configuration without its layout key)")
        folder = os.path.join(workdir, "contrib")
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "noise_contrib.cir")
        compose(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], deck)
        proc = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
        with open(os.path.join(folder, "noise_contrib.log"), "w") as f:
            f.write(proc.stdout + proc.stderr)
        errors = [ln for ln in (proc.stdout + proc.stderr).splitlines() if ln.lstrip().lower().startswith("error")]
        if proc.returncode != 0 or errors:
            raise ContribError(f"ngspice exit {proc.returncode}: {'; '.join(errors[:3])}")
        f_a, tot_a, az = device_densities(*read_raw(os.path.join(folder, "noise_az.raw")))
        f_b, tot_b, _ = device_densities(*read_raw(os.path.join(folder, "noise_p2.raw")))
        f_c, tot_c, p2 = device_densities(*read_raw(os.path.join(folder, "noise_p2c.raw")))
        for f_x in (f_b, f_c):
            if f_a.shape != f_x.shape or not np.allclose(f_a, f_x, rtol=1e-9):
                raise ContribError("the AZ and P2 runs are not on one frequency grid")
        (cf1_ff,) = need(run_deck("model_caps", env, workdir)[0], "model_caps", "cf1_ff")
        cf1 = cf1_ff * 1e-15
        groups = contributions(f_a, az, p2, cf1)
        q_int1, q_az, q_p2 = int1_noise_charge(f_a, tot_a, tot_b, C_X_NOISE, cf1, T_CDS)
        q_int1_c, _, q_p2_c = int1_noise_charge(f_a, tot_a, tot_c, C_X_NOISE, cf1, T_CDS)
    except (ContribError, BlockRunError, OSError) as error:
        print(f"noise_contrib: {error}", file=sys.stderr)
        return 1
    print("note: an estimate from .noise at fixed switch states (ngspice has no periodic noise analysis); "
          "each device's AZ and P2 densities weighted by the autozero's double sampling")
    print(f"cf1_ff = {cf1_ff:.6g}")
    total = 0.0
    for name, _ in GROUPS:
        q_cds, q_a, q_b, q_fl = groups[name]
        total += q_cds ** 2
        print(f"q_{name}_cds_ac = {q_cds * 1e18:.4g}")
        print(f"q_{name}_az_ac = {q_a * 1e18:.4g}")
        print(f"q_{name}_p2_ac = {q_b * 1e18:.4g}")
        print(f"q_{name}_flicker_ac = {q_fl * 1e18:.4g}")
    print(f"q_sum_ac = {math.sqrt(total) * 1e18:.4g}")
    print(f"q_int1_ac = {q_int1 * 1e18:.4g}")
    print(f"q_az_ac = {q_az * 1e18:.4g}")
    print(f"q_p2_ac = {q_p2 * 1e18:.4g}")
    print(f"q_int1_cf1_ac = {q_int1_c * 1e18:.4g}")
    print(f"q_p2_cf1_ac = {q_p2_c * 1e18:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
