"""agree: the real-number model against the transistors on the static +-2 g bitstream mean.

    python3 -m nyameas.agree            (the `agree` command bench; signoff sets SIGNOFF_DIR etc.)

Row model_agreement (specification: "Model and transistors agree within 2% of loop full scale on the
static bitstream mean"; architecture sections 6 and 9). At the bench's corner, for accel_g = -2 and +2:

  transistors  benches/static.sp, the whole modulator with the bench sensor, 400 samples from reset and
               mechanical equilibrium, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the leaf cells the bench
               lists, int1 extracted), plus the kit's standard cells that the deck instantiates (the
               sequencer's boundary cells). The deck is read in by nyameas.deck.read_deck, and its
               accel_g line set to the point. Both points run at once, one ngspice process each.
  model        model/nyacap_model.sv through nyameas.model_run.run_model, with the corner's parameters from
               the block runs of nyameas.model_params.block_params, noise off, the same reset (RST_N
               released at 0.501 us, the same sequencer RTL) and 400 samples.

Both go through one estimator, nyameas.bitstream.weighted_means: the sinc^2-weighted mean of y = 2 bit - 1
over samples 41..400, sample k read 150 ns after the k-th rising edge of P2. For each point it prints the
two means and agree_<pt>_fs_pct = 100 |mean_y(transistors) - mean_y(model)|, and last agree_fs_pct, the
worse of the two points. Any failed simulation, slot error or unreadable output exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from nyameas.bitstream import BitstreamError, static_figures, weighted_means
from nyameas.deck import read_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "static.sp"
POINTS_G = (-2.0, 2.0)
N_SAMPLES = 400
# The static bench's gain code and reference step (benches/static.sp, signoff/nyacap.toml's post line).
CODE, C0, A_V, D_V, LSB = 5, 320e-15, 1.4, 0.092, 10e-15
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class AgreeError(RuntimeError):
    """A point could not be measured."""


def point_name(g):
    """-2.0 -> 'm2g', 2.0 -> 'p2g'."""
    return ("m" if g < 0 else "p") + f"{abs(g):g}".replace(".", "_") + "g"


def agreement_pct(tr_mean, model_mean):
    """100 |transistor mean - model mean|, in % of loop full scale (the loop's full scale is 1)."""
    return 100.0 * abs(float(tr_mean) - float(model_mean))


def worst_point(figures):
    """The worse (larger) of the points' agreement figures: figures is a dict point -> %FS.
    Raises AgreeError when a point is missing or not a finite number."""
    if not figures:
        raise AgreeError("no point measured")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise AgreeError(f"point {name}: {value!r} is not a number")
    return max(figures.values())


def set_param(text, name, value):
    """The deck with its one `.param NAME = ...` line (NAME alone on it) set to value; an error if the
    deck has no such line or more than one."""
    pat = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$")
    if len(pat.findall(text)) != 1:
        raise AgreeError(f"the deck has {len(pat.findall(text))} '.param {name} = ...' lines, expected 1")
    return pat.sub(f".param {name} = {value}", text)


def kit_cells(text, library):
    """The .subckt blocks of the kit's standard-cell library that the text instantiates (x lines whose
    last word before parameters names a sky130_fd_sc_hd cell). An error if one is not in the library."""
    used = sorted(set(re.findall(r"(?im)^x\S*\s.*?\s(sky130_fd_sc_hd__\w+)\s*$", text)))
    blocks, name, cur = {}, None, []
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name, cur = words[1], [line]
        elif name:
            cur.append(line)
            if words[:1] and words[0].lower() == ".ends":
                blocks[name] = "\n".join(cur)
                name = None
    missing = [u for u in used if u not in blocks]
    if missing:
        raise AgreeError(f"kit cells not in {library}: {missing}")
    return "\n".join(blocks[u] for u in used) + ("\n" if used else "")


def transistor_deck(g, header, netlist, kit_lib):
    """The static deck at accel_g = g, whole, for one ngspice process in its own folder."""
    body = set_param(read_deck(DECK), "accel_g", g)
    return (f"* agree: benches/static.sp at accel_g = {g} (nyameas.agree)\n"
            f".include {header}\n.include {netlist}\n" + kit_cells(body, kit_lib) + body)


def start_transistors(points, env, workdir):
    """Write the static deck of each point into its own folder and start ngspice on it (all at once).
    Returns {g: (process, folder, log file)}; finish_transistors waits for them."""
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    kit_lib = Path(env.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    decks = {g: transistor_deck(g, header, netlist, kit_lib) for g in points}
    procs = {}
    for g in points:
        d = Path(workdir) / f"tr_{point_name(g)}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "run.sp").write_text(decks[g])
        log = open(d / "run.log", "w")
        procs[g] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT), d, log)
    return procs


def finish_transistors(procs):
    """Wait for the runs of start_transistors; returns {g: figures of nyameas.bitstream.static_figures}."""
    out = {}
    for g, (p, d, log) in procs.items():
        rc = p.wait()
        log.close()
        text = (d / "run.log").read_text(errors="replace")
        if rc != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", text):
            raise AgreeError(f"ngspice failed at {g} g (exit {rc}); see {d / 'run.log'}")
        try:
            out[g] = static_figures(str(d / "static.txt"), CODE, C0, A_V, D_V, LSB)
        except BitstreamError as e:
            raise AgreeError(f"transistor run at {g} g: {e}") from None
    return out


def run_models(points, params, workdir):
    """The model at each point, noise off, 400 samples from reset: {g: (mean_y, mean_ratio)}."""
    from nyameas.model_run import run_model
    out = {}
    for g in points:
        d = Path(workdir) / f"model_{point_name(g)}"
        d.mkdir(parents=True, exist_ok=True)
        bits, xd0 = run_model(params, d / "model.txt", accel_g=g, samples=N_SAMPLES, skip=0,
                              noise=False, seed=1, workdir=d)
        try:
            out[g] = weighted_means(bits, xd0)
        except BitstreamError as e:
            raise AgreeError(f"model at {g} g: {e}") from None
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="nyameas.agree", description=__doc__.splitlines()[0])
    p.parse_args(argv)
    env = dict(os.environ)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(key):
            print(f"agree: {key} is not set (run as a signoff command bench)", file=sys.stderr)
            return 2
    workdir = Path(env["SIGNOFF_DIR"])
    procs = {}
    try:
        from nyameas.model_params import block_params
        # The transistor runs take minutes: start them first, and make the model's parameters meanwhile.
        procs = start_transistors(POINTS_G, env, workdir)
        params = block_params(env, workdir / "blocks")
        model = run_models(POINTS_G, params, workdir)
        tr = finish_transistors(procs)
        figures = {}
        for g in POINTS_G:
            n = point_name(g)
            print(f"mean_y_tr_{n} = {tr[g]['mean_y']:.6g}")
            print(f"mean_ratio_tr_{n} = {tr[g]['mean_ratio']:.6g}")
            print(f"mean_y_model_{n} = {model[g][0]:.6g}")
            print(f"mean_ratio_model_{n} = {model[g][1]:.6g}")
            figures[n] = agreement_pct(tr[g]["mean_y"], model[g][0])
            print(f"agree_{n}_fs_pct = {figures[n]:.4g}")
        print(f"agree_fs_pct = {worst_point(figures):.4g}")
    except Exception as e:  # noqa: BLE001 - any failure of a point is a failed bench, never a figure
        for p, _, _ in procs.values():
            if p.poll() is None:
                p.kill()
        print(f"agree: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
