"""Runs the real-number model (model/nyacap_model.sv) in Icarus through its bench model/nyacap_model_tb.sv.

run_model(params, out_path, ...) writes the parameters ("name value" lines), uses the bench compiled by
`make all` (build/model/nyacap_model_tb.vvp) if it is newer than its sources, else compiles one into
workdir, runs vvp, checks the output (exactly `samples` lines "k bit xd0", k counting on from skip + 1)
and returns (bits, xd0) as numpy arrays. Any failure raises ModelRunError.

Hand run:  python3 -m nyameas.model_run --params tests/cases/model_params_nominal.txt --accel-g 2 \
           --samples 400 --out /tmp/m.txt
"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "nyacap_seq.sv"),
           os.path.join(ROOT, "model", "nyacap_model.sv"),
           os.path.join(ROOT, "model", "nyacap_model_tb.sv")]
BUILT = os.path.join(ROOT, "build", "model", "nyacap_model_tb.vvp")


class ModelRunError(RuntimeError):
    """The model could not be run or its output is not what was asked."""


def write_params(params, path, header="nyacap_model parameters, written by nyameas.model_run"):
    """The "name value" file that the model reads (+params=FILE), with a '#' header line."""
    with open(path, "w") as f:
        f.write(f"# {header}\n")
        for name, value in params.items():
            value = float(value)
            if not np.isfinite(value):
                raise ModelRunError(f"parameter {name} is not finite: {value}")
            f.write(f"{name} {value:.10g}\n")


def compiled_bench(workdir):
    """The compiled bench: build/model's if it is newer than every source, else one compiled in workdir."""
    newest = max(os.path.getmtime(s) for s in SOURCES)
    if os.path.exists(BUILT) and os.path.getmtime(BUILT) >= newest:
        return BUILT
    vvp = os.path.join(workdir, "nyacap_model_tb.vvp")
    cmd = ["iverilog", "-g2012", "-s", "nyacap_model_tb", "-o", vvp] + SOURCES
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.exists(vvp):
        raise ModelRunError(f"iverilog failed ({proc.returncode}): {proc.stderr.strip()}")
    return vvp


def read_output(path, samples, skip):
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as error:
        raise ModelRunError(f"{path}: {error}")
    if len(lines) != samples:
        raise ModelRunError(f"{path}: {len(lines)} lines, expected {samples}")
    bits = np.empty(samples, dtype=int)
    xd0 = np.empty(samples)
    for i, words in enumerate(lines):
        if len(words) != 3 or words[1] not in ("0", "1"):
            raise ModelRunError(f"{path}:{i + 1}: expected 'k bit xd0', got {' '.join(words)!r}")
        try:
            k = int(words[0])
            xd0[i] = float(words[2])
        except ValueError:
            raise ModelRunError(f"{path}:{i + 1}: not numbers: {' '.join(words)!r}")
        if k != skip + i + 1:
            raise ModelRunError(f"{path}:{i + 1}: sample {k}, expected {skip + i + 1}")
        bits[i] = int(words[1])
    if not np.all(np.isfinite(xd0)):
        raise ModelRunError(f"{path}: a non-finite xd0")
    return bits, xd0


def run_model(params, out_path, *, accel_g=None, tone_g=None, tone_hz=None, step_g=None, step_us=None,
              samples, skip=0, noise=True, seed=1, start=None, workdir):
    """Runs the model; returns (bits, xd0). start=(x1_0, x2_0), in volts, sets the integrators' state at the
    release of reset (default: 0, the circuit's). Raises ModelRunError on any failure."""
    if int(samples) <= 0 or int(skip) < 0:
        raise ModelRunError(f"bad samples {samples} or skip {skip}")
    if (tone_g is None) != (tone_hz is None) or (step_g is None) != (step_us is None):
        raise ModelRunError("tone_g and tone_hz, step_g and step_us go in pairs")
    # vvp runs in workdir: every path it is given is absolute, so a relative workdir or out_path serves too
    workdir = os.path.abspath(workdir)
    out_path = os.path.abspath(out_path)
    os.makedirs(workdir, exist_ok=True)
    params_path = os.path.join(workdir, "model_params.txt")
    write_params(params, params_path)
    vvp = compiled_bench(workdir)
    args = ["vvp", "-n", vvp, f"+params={params_path}", f"+samples={int(samples)}", f"+skip={int(skip)}",
            f"+noise={1 if noise else 0}", f"+seed={int(seed)}", f"+out={out_path}"]
    if accel_g is not None:
        args.append(f"+accel_g={float(accel_g)!r}")
    if tone_g is not None:
        args += [f"+tone_g={float(tone_g)!r}", f"+tone_hz={float(tone_hz)!r}"]
    if step_g is not None:
        args += [f"+step_g={float(step_g)!r}", f"+step_us={float(step_us)!r}"]
    if start is not None:
        x1_0, x2_0 = (float(v) for v in start)
        if not (np.isfinite(x1_0) and np.isfinite(x2_0)):
            raise ModelRunError(f"start state not finite: {start}")
        args += [f"+x1_0={x1_0!r}", f"+x2_0={x2_0!r}"]
    if os.path.exists(out_path):
        os.remove(out_path)
    proc = subprocess.run(args, capture_output=True, text=True, cwd=workdir)
    log = proc.stdout + proc.stderr
    with open(os.path.join(workdir, "model_run.log"), "w") as f:
        f.write(" ".join(args) + "\n" + log)
    # Icarus exits 0 after $fatal in some versions: look for the message as well
    if proc.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelRunError(f"vvp failed ({proc.returncode}): {log.strip()[-2000:]}")
    return read_output(out_path, int(samples), int(skip))


def read_params(path):
    """Reads a "name value" file ('#' comments) into a dict; raises ModelRunError on a garbled line."""
    params = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise ModelRunError(f"{path}:{number}: expected 'name value'")
            try:
                params[words[0]] = float(words[1])
            except ValueError:
                raise ModelRunError(f"{path}:{number}: not a number: {words[1]!r}")
    return params


def main(argv=None):
    ap = argparse.ArgumentParser(description="Hand run of the real-number model")
    ap.add_argument("--params", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--skip", type=int, default=0)
    ap.add_argument("--accel-g", type=float)
    ap.add_argument("--tone-g", type=float)
    ap.add_argument("--tone-hz", type=float)
    ap.add_argument("--step-g", type=float)
    ap.add_argument("--step-us", type=float)
    ap.add_argument("--noise", type=int, default=1)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args(argv)
    workdir = a.workdir or os.path.dirname(os.path.abspath(a.out))
    try:
        bits, xd0 = run_model(read_params(a.params), os.path.abspath(a.out), accel_g=a.accel_g,
                              tone_g=a.tone_g, tone_hz=a.tone_hz, step_g=a.step_g, step_us=a.step_us,
                              samples=a.samples, skip=a.skip, noise=bool(a.noise), seed=a.seed,
                              workdir=workdir)
    except (ModelRunError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"samples = {bits.size}")
    print(f"bit_mean_y = {2.0 * bits.mean() - 1.0:.6f}")
    print(f"xd0_mean = {xd0.mean():.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
