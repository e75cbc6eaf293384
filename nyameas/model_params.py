"""Block runs that set the real-number model's parameters at a corner (architecture section 9).

block_params(corner_env, workdir) runs short ngspice decks on the cells the calling command bench lists, through
corner_env['SIGNOFF_HEADER'] (the corner's models, seed, temperature, vdd) and corner_env['SIGNOFF_NETLIST']
(the listed cells: int1 extracted, the others from their schematics), in workdir, two at a time, and returns
the model's parameters (model/nyacap_model.sv) as a dict:

  deck                          figures                              parameters
  benches/model_caps.sp         Cf1 half, gain-array unit, replica   cf1, cg_unit, c_x (XP's sum, below)
  benches/model_dc.sp           OTA1/OTA2 DC gain, output swing      a0, a02, swing1, swing2
  benches/model_noise.sp        .noise spectra in AZ and P2, decision q_int1 (int1_noise_charge), v_y
  benches/model_comp.sp         quantizer decisions on a staircase   vos
  benches/sign_check.sp         open-loop int1 + int2 response       k1, a_d, a_s (their signs as measured)
  benches/int1_step.sp          0.1 % settling of P1 and P2          tau1_ns, tau2_ns
The sensor's (benches/nyacap_sensor.va) and the bench references (benches/modulator_bench.sp) are fixed values.

A deck is a title, `.include HEADER` and `.include NETLIST`, then the bench file as nyameas.deck.read_deck reads it
(its includes read in, $ROOT set). Any failure (ngspice exit, an 'Error' line, a figure missing or not finite) raises
BlockRunError. block_params(..., figures=d) also fills d with every raw figure measured.
"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nyameas.deck import DeckError, read_deck
from nyameas.settle import SettleError, settle_time, windows
from nyameas.settle_post import read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KB = 1.380649e-23

# Sensor (benches/nyacap_sensor.va defaults, the static bench's) and references (benches/modulator_bench.sp).
FIXED = {"c0": 320e-15, "d0": 2.5e-6, "mass": 2e-8, "sens": 4.5e-15, "q_mech": 0.7, "cpad": 0.5e-12,
         "vrp": 1.6, "vrn": 0.2, "vfp": 1.508, "vfn": 0.292, "vcm": 0.9,
         "code": 5}
# XP's level in reset, from which the model's sensor starts: VCM, the circuit's own reset level (the frontend's
# reset clamps and both CMFBs hold XP, XN and OTA1's outputs at VCM while RUN is low, R19; the static bench
# prints xp_t0_v within a few mV of it at every corner and mismatch sample).
V_XP_RESET = 0.9
# int2's capacitors (spice/int2.sp): Cs2 one 50 fF unit, Cf2 two; Cs2/Cf2 is the k = 0.5 that sign_check's units
# are divided by.
CS2, CF2, K2 = 50e-15, 100e-15, 0.5
# sign_check: the bench charge into XP in P1, 20 fF (a bench capacitor) stepped by 1.4 V.
Q_SIGN_CHECK = 20e-15 * 1.4
# int1_step: measured windows are 371.5 (P1) and 372 ns (P2); the model's phase length for the residual.
T_PHASE_NS = 371.5
# model_noise: the bench capacitance on each summing node.
C_X_NOISE = 1.33e-12
# The autozero's sample (end of slot 0) and the end of P2 (end of slot 7) it is subtracted from: 7 slots of 125 ns
# (architecture sections 2 and 3).
T_CDS = 7 * 125e-9
COMP_FIRST_STROBE_NS, COMP_PERIOD_NS, COMP_READ_NS, COMP_STROBES = 50.0, 100.0, 40.0, 16

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BlockRunError(RuntimeError):
    """A block deck failed or did not give its figure."""


def compose(bench, header, netlist, out_path):
    """The run deck of benches/BENCH.sp: a title, the corner's header and netlist, the bench's lines."""
    try:
        body = read_deck(os.path.join(ROOT, "benches", bench + ".sp"))
    except DeckError as error:
        raise BlockRunError(f"{bench}: {error}")
    with open(out_path, "w") as f:
        f.write(f"* {bench} for the real-number model's parameters\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(body)


def run_deck(bench, env, workdir):
    """Runs one deck in its own folder under workdir; returns (figures printed as name = value, folder)."""
    folder = os.path.join(workdir, bench)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, bench + ".cir")
    compose(bench, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], deck)
    proc = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, bench + ".log"), "w") as f:
        f.write(log)
    errors = [ln for ln in log.splitlines() if ln.lstrip().lower().startswith("error")]
    if proc.returncode != 0 or errors:
        raise BlockRunError(f"{bench}: ngspice exit {proc.returncode}: {'; '.join(errors[:3])}")
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, folder


def need(figures, bench, *names):
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise BlockRunError(f"{bench}: no finite '{name}' (got {sorted(figures)})")
    return [figures[n] for n in names]


def comparator_offset(path):
    """(offset, dead zone) in V from model_comp.txt: Q read COMP_READ_NS after each strobe of the alternating
    staircase. Wrong decisions of one sign only, the largest of size m: the threshold lies between m and the next
    size, offset sign x (m + 0.25 mV), dead zone 0. Wrong decisions of both signs (the largest p positive, n negative):
    a band in which the decision follows the previous one; offset (p - n)/2, dead zone (p + n)/2 + 0.25 mV (a
    figure; the model takes the offset). None wrong: 0, 0. Raises BlockRunError if an input of the largest size
    (3.75 mV) is decided wrong (no threshold inside the staircase), or the file is missing or short."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockRunError(f"model_comp: {error}")
    if data.ndim != 2 or data.shape[1] < 3:
        raise BlockRunError(f"model_comp: {path}: expected columns time v(q) v(vid)")
    t, q, vid = data[:, 0], data[:, 1], data[:, 2]
    vmax = q.max()
    wrong, largest = [], 0.0
    for k in range(COMP_STROBES):
        at = (COMP_FIRST_STROBE_NS + k * COMP_PERIOD_NS + COMP_READ_NS) * 1e-9
        i = int(np.searchsorted(t, at))
        if i >= t.size:
            raise BlockRunError(f"model_comp: the run ends before strobe {k + 1}")
        if vid[i] == 0.0:
            raise BlockRunError(f"model_comp: a zero input at strobe {k + 1}")
        largest = max(largest, abs(vid[i]))
        if (q[i] > 0.5 * vmax) != (vid[i] > 0.0):
            wrong.append(vid[i])
    if wrong and max(abs(v) for v in wrong) >= largest - 1e-6:
        raise BlockRunError("model_comp: the quantizer decides against inputs of the largest size "
                            f"({largest * 1e3:.2f} mV); wrong: " + " ".join(f"{v * 1e3:+.2f}" for v in wrong) + " mV")
    if not wrong:
        return 0.0, 0.0
    p = max([v for v in wrong if v > 0.0], default=0.0)
    n = max([-v for v in wrong if v < 0.0], default=0.0)
    if p > 0.0 and n > 0.0:
        return 0.5 * (p - n), 0.5 * (p + n) + 0.25e-3
    return (p + 0.25e-3, 0.0) if p > 0.0 else (-(n + 0.25e-3), 0.0)


def read_spectrum(path):
    """(frequency, density) from a wrdata file of .noise (a header line, then 'f value' rows). Raises BlockRunError
    if the file is missing, garbled, shorter than 3 rows, not rising in frequency, or has a negative or non-finite
    density."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockRunError(f"model_noise: {error}")
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise BlockRunError(f"model_noise: {path}: expected rows 'frequency density', got shape {data.shape}")
    f, e = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(f) > 0) and f[0] > 0 and np.all(e >= 0)):
        raise BlockRunError(f"model_noise: {path}: frequencies not rising or a density not finite and >= 0")
    return f, e


def int1_noise_charge(f, e_az, e_p2, c_x, cf1, t_cds):
    """OTA1's noise charge a sample (C rms) left in Cf1, from the .noise densities (V/sqrt(Hz)) of V(XP) - V(XN) in
    AZ (e_az) and of V(O1P) - V(O1N) in P2 (e_p2) on one frequency grid f (Hz). Returns (q_int1, q_az, q_p2): the
    correlated-double-sampled charge the model takes, and the two samples alone (figures).

    Derivation. The autozero stores the summing nodes' noise v_a(t0) at the end of AZ on C_X; at the end of P2, T
    later, the charge in Cf1 follows the summing nodes' noise v_b(t0 + T); the charge that stays in the integrator
    is q = C_X [v_b(t0 + T) - v_a(t0)]. With one source (OTA1's input noise, density S_n) reaching the two samples
    through H_a (AZ: unity gain) and H_b (P2: the integrator referred to its summing node),
        E[q^2] = C_X^2 int S_n |H_b exp(-j 2 pi f T) - H_a|^2 df.
    With the charge densities S_a = (C_X e_az)^2 and S_b = (C_X Cf1/(C_X + Cf1) e_p2)^2 (in P2 the output is the
    summing node's noise times 1 + C_X/Cf1) and the phases of H_a, H_b dropped (both near zero below the
    closed-loop bandwidths, where the cosine matters; above 1/T the cosine averages out over the spectrum):
        E[q^2] = int [S_a + S_b - 2 sqrt(S_a S_b) cos(2 pi f T)] df
               = int [(sqrt(S_a) - sqrt(S_b))^2 + 4 sin^2(pi f T) sqrt(S_a S_b)] df.
    Where the two densities agree (offset, 1/f, white noise below both bandwidths) this is the double-sampling
    transfer 4 sin^2(pi f T), which removes what lies below about 1/(pi T); over a band wide against 1/T its mean is
    2, so independent wideband noise counts as the sum of the two samples' variances, S_a + S_b, kT/C-like. Limits:
    the grid's own (benches/model_noise.sp, 10 kHz - 10 GHz). The upper end lies far above each phase's closed-loop
    bandwidth (tens of MHz), which sets where the densities fall; all of that wideband noise folds into the sample
    (sampling aliases it into 0 - fs/2, where the model adds it as a white charge a sample). Below 10 kHz the weight
    is under 3e-3 (1e-4 of a 1/f density's part there)."""
    f, e_az, e_p2 = (np.asarray(v, dtype=float) for v in (f, e_az, e_p2))
    if not (f.shape == e_az.shape == e_p2.shape and f.ndim == 1 and f.size >= 3):
        raise BlockRunError("model_noise: the AZ and P2 spectra are not on one grid")
    if not (np.all(np.diff(f) > 0) and c_x > 0 and cf1 > 0 and t_cds > 0):
        raise BlockRunError("model_noise: frequencies not rising, or C_X, Cf1 or T not positive")
    s_a = (c_x * e_az) ** 2
    s_b = (c_x * cf1 / (c_x + cf1) * e_p2) ** 2
    w = 4.0 * np.sin(np.pi * f * t_cds) ** 2
    dens = (np.sqrt(s_a) - np.sqrt(s_b)) ** 2 + w * np.sqrt(s_a * s_b)
    return tuple(math.sqrt(np.trapezoid(d, f)) for d in (dens, s_a, s_b))


def int1_settling(folder):
    """settle_ns of int1_step's P1 and P2 windows (nyameas.settle, as its post script)."""
    try:
        cols = read_columns(os.path.join(folder, "int1_step.txt"))
        out = []
        for marker in ("m1", "m2"):
            found = windows(cols["time"], cols[marker])
            if len(found) != 1:
                raise SettleError(f"{marker}: expected one window, found {len(found)}")
            t0, t1 = found[0]
            out.append(settle_time(cols["time"], cols["x1"], t0, t1) * 1e9)
        return out
    except (OSError, SettleError) as error:
        raise BlockRunError(f"int1_step: {error}")


def block_params(corner_env, workdir, figures=None):
    """The model's parameters at the corner of corner_env (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP).
    Raises BlockRunError on any failure. If figures is a dict, every raw figure is added to it."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not corner_env.get(key):
            raise BlockRunError(f"no {key} in the corner's environment")
    try:
        temp_k = float(corner_env["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise BlockRunError(f"SIGNOFF_TEMP is not a number: {corner_env['SIGNOFF_TEMP']!r}")
    os.makedirs(workdir, exist_ok=True)
    benches = ["int1_step", "sign_check", "model_noise", "model_dc", "model_caps", "model_comp"]
    with ThreadPoolExecutor(max_workers=2) as pool:     # two ngspice runs at a time
        futures = {b: pool.submit(run_deck, b, corner_env, workdir) for b in benches}
        results = {b: f.result() for b, f in futures.items()}
    raw = {}
    cf1_ff, cg_unit_ff, creplica_ff = need(results["model_caps"][0], "model_caps", "cf1_ff", "cg_unit_ff",
                                           "creplica_ff")
    a0_db, a02_db, swing1, swing2 = need(results["model_dc"][0], "model_dc", "a0_db", "a02_db", "swing1_v",
                                         "swing2_v")
    (vn_y,) = need(results["model_noise"][0], "model_noise", "vn_y_v")
    f_az, e_az = read_spectrum(os.path.join(results["model_noise"][1], "noise_az.txt"))
    f_p2, e_p2 = read_spectrum(os.path.join(results["model_noise"][1], "noise_p2.txt"))
    if f_az.shape != f_p2.shape or not np.allclose(f_az, f_p2, rtol=1e-6):
        raise BlockRunError("model_noise: the AZ and P2 spectra are not on one grid")
    dx1_p1_mv, a_d, a_s = need(results["sign_check"][0], "sign_check", "dx1_p1_mv", "dy_p1_units",
                               "dx2_p2_units")
    settle_p1, settle_p2 = int1_settling(results["int1_step"][1])
    vos, deadzone = comparator_offset(os.path.join(results["model_comp"][1], "model_comp.txt"))
    raw.update(cf1_ff=cf1_ff, cg_unit_ff=cg_unit_ff, creplica_ff=creplica_ff, a0_db=a0_db, a02_db=a02_db,
               swing1_v=swing1, swing2_v=swing2, vn_y_uv=vn_y * 1e6,
               dx1_p1_mv=dx1_p1_mv, a_d=a_d, a_s=a_s, settle_p1_ns=settle_p1, settle_p2_ns=settle_p2,
               vos_mv=vos * 1e3, comp_deadzone_mv=deadzone * 1e3)
    cf1 = cf1_ff * 1e-15
    cg_unit = cg_unit_ff * 1e-15
    if cf1 <= 0 or cg_unit <= 0 or dx1_p1_mv == 0 or settle_p1 <= 0 or settle_p2 <= 0:
        raise BlockRunError(f"a block figure is out of range: {raw}")
    # XP's capacitance: the sensor at rest, its pad, both gain arrays (7 units each) at the corner
    c_x = 2 * FIXED["c0"] + FIXED["cpad"] + 14 * cg_unit
    # OTA1's noise charge a sample (section 6), the autozero's double sampling included
    q_int1, q_az, q_p2 = int1_noise_charge(f_az, e_az, e_p2, C_X_NOISE, cf1, T_CDS)
    params = dict(FIXED)
    params.update({
        "v_xp_reset": V_XP_RESET,
        "cg_unit": cg_unit,
        "c_x": c_x,
        "cf1": cf1,
        "k1": dx1_p1_mv * 1e-3 / Q_SIGN_CHECK,        # x1 per charge into XP, V/C (sign as measured)
        "a0": 10 ** (a0_db / 20),
        "tau1_ns": settle_p1 / math.log(1000.0),       # 0.1 % settling of one pole: 6.9 tau
        "tau2_ns": settle_p2 / math.log(1000.0),
        "t_phase_ns": T_PHASE_NS,
        "swing1": swing1,
        "swing2": swing2,
        "a_d": a_d,
        "a_s": a_s,
        "k2": K2,
        "cs2": CS2,
        "cf2": CF2,
        "a02": 10 ** (a02_db / 20),
        "vos": vos,
        "temp_k": temp_k,
        "q_int1": q_int1,
        "v_y": vn_y,
    })
    raw.update(q_int1_ac=q_int1 * 1e18, q_az_ac=q_az * 1e18, q_p2_ac=q_p2 * 1e18,
               q_ktc_az_ac=math.sqrt(2 * KB * temp_k * C_X_NOISE) * 1e18)
    for name, value in params.items():
        if not math.isfinite(value):
            raise BlockRunError(f"parameter {name} is not finite")
    if figures is not None:
        figures.update(raw)
    return params
