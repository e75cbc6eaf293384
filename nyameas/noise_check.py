"""noise_check: the transient check of OTA1's noise estimate (review finding R21; architecture section 6).

    python3 -m nyameas.noise_check [--samples N] [--seeds 1,2] [--floor-samples M]
                                   (the `noise_check` command bench; make noise-check)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the model's noise charge of
OTA1 a sample, q_int1, is an estimate: nyameas.model_params.int1_noise_charge combines the .noise densities of int1
in AZ and in P2 (fixed switch states) with the autozero's double-sampling weight. This bench injects noise of known
densities into one circuit twice, as seeded sources in a transient with the real phase sequence and through the
formula, and compares the two charges. At the corner signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST with int1
extracted, SIGNOFF_TEMP, SIGNOFF_VDD), in SIGNOFF_DIR:

  1. benches/noise_check_ac.sp (fixed switch states, benches/noise_check_fixture.sp's circuit): a .noise run for
     each injected source, with that source as the input, in the state where it acts: OTA1's input-referred source
     VROTA in AZ (output V(XP) - V(XN)) and in P2 (V(O1P) - V(O1N)); the autozero switches' sources in AZ; the Cf1
     switches' in P2. Each run gives the source's transfer |H| to the output (onoise / inoise) and each device's
     contribution referred to the source. The injected densities, white:
       OTA1     the input-referred density of OTA1's own devices (int1's transistors whose gate is not a phase
                line), AZ state, at its least value within the band where |H| is within 3 dB of its largest
                (the thermal floor: the 1/f part, which the autozero removes, is not injected);
       switches the channel noise of each autozero and Cf1 transmission gate (its NMOS and PMOS, found in int1's
                netlist by their channel's nets), referred to a current across it: 4kT/R, flat.
     The devices are found in int1's netlist (extracted or schematic, flattened), so the densities follow the netlist.
     The autozero opens in two steps (the wide switch on AZA, then the small one on AZAL, 6-11 ns later): its
     source is the two in parallel, as in the AZ state of the .noise run, on AZA's on-ness; the few ns in which
     the small switch alone is on (its larger 4kT/R, through a loop of lower bandwidth) are not injected.
     Also the summing nodes' loads C_XP, C_XN (the front end, sensor and pads; 1 MHz AC current).
  2. benches/model_caps.sp: Cf1 (one half), as the model takes it.
  3. benches/noise_check_tran.sp with the sources sized for those densities (trrandom, Gaussian, a new value every
     TS = 1 ns, sigma = sqrt(S / (2 TS)); each switch's source times its on-ness: the autozero's, AZA's), SKIP + N + 1 samples, once for
     each seed (two runs at a time); then with every source at zero (the numerical floor, FLOOR_N samples).
  4. From each transient: Cf1's stored voltage x1c = (V(FN) - V(XN)) - (V(FP) - V(XP)), read BEFORE_NS before each
     falling edge of AZA (Cf1 floats at its output side all through AZ, so x1c holds what P2 left); the charge a
     sample is Cf1 times the change of x1c from one autozero to the next; its rms about the run's mean (the mean is
     the circuit's own injection, the same in the noiseless run), pooled over the seeds, is q_tran.
  5. q_formula = int1_noise_charge(f, e_az, e_p2, C_X, Cf1, T_CDS) (the model's function and its T) on the runs'
     frequency grid, as the model calls it, with e^2 = sum over the state's sources of S sinc^2(f TS) |H|^2 (the held
     sources' spectrum through each transfer) and C_X the mean of C_XP and C_XN; q_formula_fine the same on a linear
     grid of 50 points a period 1/T_CDS (|H| interpolated log-log), where the weight is resolved.

Prints as name = number: the injected densities (e_ota_az_nv, e_ota_p2_nv, i_az_pa, i_cf1_pa and the switches'
resistances r_az_ohm, r_cf1_ohm), c_xp_ff, c_xn_ff, cf1_ff, q_formula_ac with its AZ and P2 parts,
q_formula_fine_ac, for each seed q_tran_sS_ac, the mean charge a sample q_det_mean_sS_ac and the run time
t_tran_sS_s (ngspice rusage), q_floor_ac and q_floor_mean_ac (noiseless run), seeds, samples (all seeds), q_tran_ac
(pooled) with its standard error q_tran_se_pct, ratio = q_tran / q_formula and ratio_fine = q_tran / q_formula_fine.
Exits non-zero on any failure: a missing device group or vector, a failed or short run, a non-finite figure.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nyameas.agree import kit_cells
from nyameas.deck import DeckError, read_deck
from nyameas.model_params import BlockRunError, T_CDS, int1_noise_charge, need, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KB = 1.380649e-23

N_SAMPLES = 256          # scored samples
SKIP = 4                 # autozero edges after reset before the first scored one
FLOOR_N = 32             # samples of the noiseless run
SEEDS = (1, 2)          # noisy runs, each its own rndseed
TS = 1e-9                # trrandom's hold time (the noise's bandwidth; the largest time step is 1 ns)
TD = 0.37e-9             # trrandom's start: its 1 ns grid clear of the clock's edges (0, 0.2, 0.5, 0.7 ns)
BEFORE_NS = 10.0         # x1c is read this long before AZA falls
INT1 = "xi1"             # int1's instance in benches/noise_check_fixture.sp
PHASES = {"aza", "azab", "ine", "ineb", "azd", "azdb", "in", "inb", "rs"}
DELAYED_AZ = {"azal", "azalb", "azl1", "azl2"}   # int1's own copy of AZA and its chain
RUNS = ("az_ota", "az_azp", "az_azn", "p2_ota", "p2_cfp", "p2_cfn")
SIGMAS = ("sig_ota", "sig_azp", "sig_azn", "sig_cfp", "sig_cfn")


class NoiseCheckError(RuntimeError):
    """The check could not be made."""


# ---- int1's devices -------------------------------------------------------------------------------------------

def subckts(text):
    """{name: (ports, element lines)} of the .subckt blocks of a SPICE text, names and nets in lower case,
    continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    out, name = {}, None
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            name, ports, body = words[1], [w for w in words[2:] if "=" not in w], []
        elif words[0] == ".ends" and name:
            out[name] = (ports, body)
            name = None
        elif name:
            body.append(words)
    return out


def int1_mosfets(text, top="int1", instance=INT1):
    """int1's transistors, flattened through the subcircuits its netlist defines: a list of
    (noise name, model, drain, gate, source) with nets named at int1's level (a child's own nets as PATH.net).
    The noise name is ngspice's device in .noise output, m.INSTANCE.PATH.mMODEL. Capacitors and resistors are
    skipped; an element of another kind raises NoiseCheckError."""
    cells = subckts(text)
    if top not in cells:
        raise NoiseCheckError(f"the netlist defines no subcircuit {top}")
    out = []

    def walk(cell, path, nets):
        ports, body = cells[cell]
        for words in body:
            kind = words[0][0]
            if kind in "cr":
                continue
            if kind != "x":
                raise NoiseCheckError(f"{cell}: element {words[0]} of a kind this check does not know")
            plain = [w for w in words[1:] if "=" not in w]
            model, nodes = plain[-1], plain[:-1]
            mapped = [nets.get(n, ".".join(path + [n]) if path else n) for n in nodes]
            if model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(mapped):
                    raise NoiseCheckError(f"{words[0]}: {len(mapped)} nodes for {model}'s {len(child_ports)} ports")
                walk(model, path + [words[0]], dict(zip(child_ports, mapped)))
            elif re.match(r"sky130_fd_pr__[np]fet", model):
                if len(mapped) != 4:
                    raise NoiseCheckError(f"{words[0]}: a transistor with {len(mapped)} nodes")
                name = "m." + ".".join([instance] + path + [words[0]]) + ".m" + model
                out.append((name, model, mapped[0], mapped[1], mapped[2]))
            elif re.match(r"sky130_fd_pr__(cap|res)", model):
                continue
            else:
                raise NoiseCheckError(f"{words[0]}: unknown model {model}")

    walk(top, [], {p: p for p in cells[top][0]})
    return out


def device_groups(mosfets):
    """The groups of int1's transistors whose noise is injected: {'ota': [...], 'azp', 'azn', 'cfp', 'cfn'} of noise
    names. A switch is found by its channel: autozero, XP side, channel O1N-XP (azn: O1P-XN), the wide transmission
    gate on AZA and the small one on int1's delayed copy AZAL, which opens last, in parallel; Cf1 switch, channel
    FP-O1N (cfn: FN-O1P). An extracted netlist gives each finger a device of its own, so a group is any number of
    NMOS and PMOS, with at least one of each. Nothing of OTA1 touches XP, XN, FP or FN (its gates
    are the ports GP, GN). OTA1: every other transistor whose gate is not a phase line or int1's own delayed
    autozero line (AZAL, AZALB and the chain's AZL1, AZL2; where the extraction leaves those unnamed, the chain's
    devices fall in this group; their noise reaches the summing nodes only through the switches' gates, a
    negligible share: noise_contrib's azchain group reads below 1e-12 aC at tt on the schematic). Raises NoiseCheckError if a group is empty or lacks its NMOS or its PMOS."""
    groups = {"ota": [], "azp": [], "azn": [], "cfp": [], "cfn": []}
    channels = {"azp": {"o1n", "xp"}, "azn": {"o1p", "xn"}, "cfp": {"fp", "o1n"}, "cfn": {"fn", "o1p"}}
    for name, _model, d, g, s in mosfets:
        key = next((k for k, chan in channels.items() if {d, s} == chan), None)
        if key is not None:
            groups[key].append(name)
        elif g not in PHASES and g not in DELAYED_AZ:
            groups["ota"].append(name)
    if not groups["ota"]:
        raise NoiseCheckError("int1 has no transistor outside its switches (OTA1 not found)")
    models = {name: model for name, model, *_ in mosfets}
    for key in channels:
        kinds = {"nfet" in models[n] for n in groups[key]} if groups[key] else set()
        if kinds != {True, False}:
            raise NoiseCheckError(f"switch {key}: {len(groups[key])} transistors found, a transmission gate needs "
                                  f"an NMOS and a PMOS")
    return groups


# ---- the fixed-state runs ------------------------------------------------------------------------------------

def load_named(path):
    """(names, data) of a wrdata file with a header line of vector names (wr_vecnames, wr_singlescale). Raises
    NoiseCheckError on a missing or unreadable file."""
    try:
        with open(path) as f:
            names = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseCheckError(f"{path}: {error}")
    return names, data


def read_noise_table(path):
    """{vector: array} of a wrdata file of one .noise run (header of names, frequency first). Raises
    NoiseCheckError on a missing, short or garbled file, non-rising frequencies or a negative or non-finite value."""
    names, data = load_named(path)
    if not names or names[0] != "frequency" or data.shape[1] != len(names) or data.shape[0] < 3:
        raise NoiseCheckError(f"{path}: {len(names)} names for data of shape {data.shape}")
    if not (np.all(np.isfinite(data)) and np.all(np.diff(data[:, 0]) > 0) and np.all(data >= 0)):
        raise NoiseCheckError(f"{path}: frequencies not rising, or a value negative or not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def gain(table):
    """|H| from the run's input source to its output: onoise / inoise."""
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in table:
            raise NoiseCheckError(f"no {key} in the noise run")
    if np.any(table["inoise_spectrum"] <= 0):
        raise NoiseCheckError("inoise is zero: the input source does not reach the output")
    return table["onoise_spectrum"] / table["inoise_spectrum"]


def referred_density(table, devices):
    """The density of the devices' summed noise referred to the run's input source (their output contributions,
    added in power, divided by |H|). Raises NoiseCheckError if a device's vector is missing."""
    total = np.zeros_like(table["frequency"])
    for name in devices:
        key = "onoise." + name
        if key not in table:
            raise NoiseCheckError(f"no noise vector {key} in the run")
        total += table[key] ** 2
    return np.sqrt(total) / gain(table)


def white_level(density, h):
    """The least density within the band where |H| is within 3 dB of its largest value: the white level that the
    source injects where it reaches the output most."""
    density, h = np.asarray(density, float), np.asarray(h, float)
    band = h >= h.max() / math.sqrt(2.0)
    if density.shape != h.shape or not band.any() or not np.all(np.isfinite(density[band])):
        raise NoiseCheckError("no band in which to read the white level")
    return float(density[band].min())


def sigma(density, ts=TS):
    """trrandom's sigma for a one-sided white density (unit/sqrt(Hz)): a value held for ts has the one-sided
    spectrum 2 sigma^2 ts sinc^2(f ts), so sigma = density / sqrt(2 ts)."""
    if not (density >= 0 and ts > 0):
        raise NoiseCheckError(f"bad density {density} or hold time {ts}")
    return density / math.sqrt(2.0 * ts)


def injected_density(f, sources, ts=TS):
    """The output density (unit/sqrt(Hz)) of held white sources: sqrt(sum S sinc^2(f ts) |H|^2) over (white density,
    |H| array) pairs on the grid f."""
    f = np.asarray(f, float)
    total = np.zeros_like(f)
    for level, h in sources:
        h = np.asarray(h, float)
        if h.shape != f.shape:
            raise NoiseCheckError("a transfer function is not on the frequency grid")
        total += (level * np.sinc(f * ts) * h) ** 2
    return np.sqrt(total)


def fine_grid(f, t_cds, points_a_period=50):
    """A linear frequency grid over f's span with points_a_period points in each period 1/t_cds of the
    double-sampling weight 4 sin^2(pi f t_cds): int1_noise_charge integrates by trapezoids, and on the runs' log grid
    (20 points a decade) the weight is sampled more coarsely than its period above ~10 MHz."""
    f = np.asarray(f, float)
    return np.arange(f[0], f[-1], 1.0 / (points_a_period * t_cds))


def resampled(f, sources, f_new):
    """The (white level, |H|) pairs with each |H| interpolated onto f_new, linearly in log |H| against log f."""
    out = []
    for level, h in sources:
        h = np.asarray(h, float)
        if h.shape != np.shape(f) or np.any(h <= 0):
            raise NoiseCheckError("a transfer function is not positive on the frequency grid")
        out.append((level, np.exp(np.interp(np.log(f_new), np.log(f), np.log(h)))))
    return out


# ---- the transient ---------------------------------------------------------------------------------------------

def read_tran(path):
    """(time, x1c, aza) from noise_check_tran.txt. Raises NoiseCheckError on a missing, garbled or short file."""
    names, data = load_named(path)
    if names[:3] != ["time", "x1c", "aza"] or data.shape[1] < 3 or data.shape[0] < 10:
        raise NoiseCheckError(f"{path}: expected columns time x1c aza, got {names} and shape {data.shape}")
    if not (np.all(np.isfinite(data)) and np.all(np.diff(data[:, 0]) > 0)):
        raise NoiseCheckError(f"{path}: times not rising or a value not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def az_ends(t, aza, vdd):
    """The times at which AZA falls through vdd/2 (linear between the grid's points)."""
    hi = np.asarray(aza) > vdd / 2
    k = np.nonzero(hi[:-1] & ~hi[1:])[0]
    a0, a1 = aza[k], aza[k + 1]
    return t[k] + (a0 - vdd / 2) / (a0 - a1) * (t[k + 1] - t[k])


def sample_charges(t, x1c, aza, vdd, cf1, skip, n, before=BEFORE_NS * 1e-9):
    """The charge a sample left in Cf1: cf1 times the change of x1c between successive autozeros, x1c read `before`
    ahead of AZA's falling edges, from edge `skip` on; n charges. Raises NoiseCheckError if the run has fewer than
    skip + n + 1 autozeros or a reading lies outside it."""
    ends = az_ends(t, aza, vdd)
    if ends.size < skip + n + 1:
        raise NoiseCheckError(f"{ends.size} autozero edges in the run, {skip + n + 1} needed")
    at = ends[skip:skip + n + 1] - before
    if at[0] < t[0] or at[-1] > t[-1] or np.any(np.diff(at) <= 0):
        raise NoiseCheckError("a reading of x1c lies outside the run")
    return cf1 * np.diff(np.interp(at, t, x1c))


def pooled_rms(rms_values, n):
    """(rms, degrees of freedom) pooled over runs of n charges each, every run about its own mean."""
    if not rms_values or n < 2:
        raise NoiseCheckError("nothing to pool")
    return math.sqrt(sum(r * r for r in rms_values) / len(rms_values)), len(rms_values) * (n - 1)


def rms_about_mean(q):
    """(rms about the mean, mean) of the charges; at least two, all finite."""
    q = np.asarray(q, float)
    if q.size < 2 or not np.all(np.isfinite(q)):
        raise NoiseCheckError(f"{q.size} charges, or one not finite")
    return float(np.std(q, ddof=1)), float(np.mean(q))


# ---- decks -----------------------------------------------------------------------------------------------------

def set_line(text, pattern, line):
    """The text with the one line matching pattern (a regex, whole line) replaced by line."""
    pat = re.compile(pattern, re.M)
    found = pat.findall(text)
    if len(found) != 1:
        raise NoiseCheckError(f"{len(found)} lines match {pattern!r} in the deck, expected 1")
    return pat.sub(line.replace("\\", "\\\\"), text)


def with_sources(body, sigmas):
    body = set_line(body, r"^\.param nc_ts = .*$", f".param nc_ts = {TS:.6g} nc_td = {TD:.6g}")
    return set_line(body, r"^\.param sig_ota = .*$",
                    ".param " + " ".join(f"{k} = {sigmas.get(k, 0.0):.6g}" for k in SIGMAS))


def ac_deck(header, netlist, vectors):
    try:
        body = read_deck(BENCHES / "noise_check_ac.sp")
    except DeckError as error:
        raise NoiseCheckError(str(error))
    body = with_sources(body, {})
    body = set_line(body, r"^set nc_vecs = .*$", "set nc_vecs = ( " + " ".join(vectors) + " )")
    return f"* noise_check_ac (nyameas.noise_check)\n.include {header}\n.include {netlist}\n" + body


def tran_deck(header, netlist, kit_lib, sigmas, seed, tstop_us):
    try:
        body = read_deck(BENCHES / "noise_check_tran.sp")
    except DeckError as error:
        raise NoiseCheckError(str(error))
    body = with_sources(body, sigmas)
    body = set_line(body, r"^\.param nc_tstop_us = .*$", f".param nc_tstop_us = {tstop_us:g}")
    body = set_line(body, r"^set rndseed=\d+$", f"set rndseed={int(seed)}")
    return (f"* noise_check_tran (nyameas.noise_check), seed {seed}\n.include {header}\n.include {netlist}\n"
            + kit_cells(body, kit_lib) + body)


LOG_ERRORS = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


def run(deck_text, folder):
    """ngspice on the deck in folder (run.sp, run.log); returns the log's text. Raises NoiseCheckError on an
    ngspice failure (exit status, an error line, an aborted run)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if rc != 0 or LOG_ERRORS.search(text):
        raise NoiseCheckError(f"ngspice failed (exit {rc}); see {folder / 'run.log'}")
    return text


def log_figure(text, name):
    m = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not m:
        raise NoiseCheckError(f"no '{name}' in the run's log")
    return float(m.group(1))


def analysis_time(text):
    m = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not m:
        raise NoiseCheckError("no 'Total analysis time' in the transient's log (rusage all)")
    return float(m.group(1))


# ---- the bench -------------------------------------------------------------------------------------------------

def main(argv=None):
    p = argparse.ArgumentParser(prog="nyameas.noise_check", description=__doc__.splitlines()[0])
    p.add_argument("--samples", type=int, default=N_SAMPLES, help="scored samples a seed (default %(default)s)")
    p.add_argument("--seeds", default=",".join(map(str, SEEDS)),
                   help="rndseeds of the noisy runs, two at a time (default %(default)s)")
    p.add_argument("--floor-samples", type=int, default=FLOOR_N,
                   help="samples of the noiseless run (default %(default)s; 0: no noiseless run, no q_floor figures)")
    args = p.parse_args(argv)
    env = dict(os.environ)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not env.get(key):
            print(f"noise_check: {key} is not set (run as a signoff command bench)", file=sys.stderr)
            return 2
    work = Path(env["SIGNOFF_DIR"])
    try:
        seeds = [int(x) for x in args.seeds.split(",")]
        if not seeds or len(set(seeds)) != len(seeds) or args.samples < 2 or args.floor_samples < 0 \
                or args.floor_samples == 1:
            raise NoiseCheckError("distinct seeds, and at least two samples in each run")
        temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
        vdd = float(env["SIGNOFF_VDD"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        groups = device_groups(int1_mosfets(Path(netlist).read_text()))
        vectors = ["inoise_spectrum", "onoise_spectrum"] + ["onoise." + n for g in groups.values() for n in g]

        # 1, 2: fixed switch states, and Cf1
        log = run(ac_deck(header, netlist, vectors), work / "ac")
        tables = {r: read_noise_table(work / "ac" / f"nc_{r}.txt") for r in RUNS}
        f = tables["az_ota"]["frequency"]
        for r in RUNS:
            if tables[r]["frequency"].shape != f.shape or not np.allclose(tables[r]["frequency"], f, rtol=1e-9):
                raise NoiseCheckError(f"run {r} is not on the grid of az_ota")
        c_xp, c_xn = log_figure(log, "c_xp_ff") * 1e-15, log_figure(log, "c_xn_ff") * 1e-15
        caps, _ = run_deck("model_caps", env, str(work))
        (cf1_ff,) = need(caps, "model_caps", "cf1_ff")
        cf1, c_x = cf1_ff * 1e-15, 0.5 * (c_xp + c_xn)

        h = {r: gain(tables[r]) for r in RUNS}
        level = {"ota": white_level(referred_density(tables["az_ota"], groups["ota"]), h["az_ota"])}
        e_ota_p2 = white_level(referred_density(tables["p2_ota"], groups["ota"]), h["p2_ota"])
        for key, r in (("azp", "az_azp"), ("azn", "az_azn"), ("cfp", "p2_cfp"), ("cfn", "p2_cfn")):
            level[key] = white_level(referred_density(tables[r], groups[key]), h[r])
        sigmas = {"sig_" + k: sigma(v) for k, v in level.items()}

        # 3: the noisy runs, two at a time, then the noiseless one
        kit_lib = Path(env.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        jobs = {f"tran_s{seed}": (tran_deck(header, netlist, kit_lib, sigmas, seed, SKIP + args.samples + 1.0),
                                  args.samples) for seed in seeds}
        if args.floor_samples:
            jobs["floor"] = (tran_deck(header, netlist, kit_lib, {}, seeds[0], SKIP + args.floor_samples + 1.0),
                             args.floor_samples)
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run, deck, work / name) for name, (deck, _n) in jobs.items()}
            logs = {name: fut.result() for name, fut in futures.items()}

        # 4: charges a sample
        per = {}
        for name, (_deck, n) in jobs.items():
            q = sample_charges(*read_tran(work / name / "noise_check_tran.txt"), vdd, cf1, SKIP, n)
            per[name] = rms_about_mean(q)
        q_tran, dof = pooled_rms([per[f"tran_s{seed}"][0] for seed in seeds], args.samples)

        # 5: the formula with the same densities, on the runs' grid (as the model has it) and on a fine one
        az_sources = [(level["ota"], h["az_ota"]), (level["azp"], h["az_azp"]), (level["azn"], h["az_azn"])]
        p2_sources = [(level["ota"], h["p2_ota"]), (level["cfp"], h["p2_cfp"]), (level["cfn"], h["p2_cfn"])]
        try:
            q_formula, q_az, q_p2 = int1_noise_charge(f, injected_density(f, az_sources),
                                                      injected_density(f, p2_sources), c_x, cf1, T_CDS)
            ff = fine_grid(f, T_CDS)
            q_fine, _, _ = int1_noise_charge(ff, injected_density(ff, resampled(f, az_sources, ff)),
                                             injected_density(ff, resampled(f, p2_sources, ff)), c_x, cf1, T_CDS)
        except BlockRunError as error:
            raise NoiseCheckError(str(error))
        kt4 = 4 * KB * temp_k
        figures = {
            "e_ota_az_nv": level["ota"] * 1e9, "e_ota_p2_nv": e_ota_p2 * 1e9,
            "i_az_pa": level["azp"] * 1e12, "i_cf1_pa": level["cfp"] * 1e12,
            "r_az_ohm": kt4 / level["azp"] ** 2, "r_cf1_ohm": kt4 / level["cfp"] ** 2,
            "c_xp_ff": c_xp * 1e15, "c_xn_ff": c_xn * 1e15, "cf1_ff": cf1_ff,
            "q_formula_az_ac": q_az * 1e18, "q_formula_p2_ac": q_p2 * 1e18, "q_formula_ac": q_formula * 1e18,
            "q_formula_fine_ac": q_fine * 1e18,
        }
        for seed in seeds:
            rms, mean = per[f"tran_s{seed}"]
            figures[f"q_tran_s{seed}_ac"] = rms * 1e18
            figures[f"q_det_mean_s{seed}_ac"] = mean * 1e18
            figures[f"t_tran_s{seed}_s"] = analysis_time(logs[f"tran_s{seed}"])
        if args.floor_samples:
            figures["q_floor_ac"], figures["q_floor_mean_ac"] = (x * 1e18 for x in per["floor"])
        figures.update({
            "seeds": len(seeds), "samples": len(seeds) * args.samples,
            "q_tran_ac": q_tran * 1e18, "q_tran_se_pct": 100.0 / math.sqrt(2.0 * dof),
            "ratio": q_tran / q_formula, "ratio_fine": q_tran / q_fine,
        })
        for name, value in figures.items():
            if not math.isfinite(value):
                raise NoiseCheckError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    except (NoiseCheckError, BlockRunError, OSError, ValueError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
