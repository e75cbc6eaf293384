"""Post script of the int1_step bench: prints settle_ns for each measured phase.

Reads $SIGNOFF_DIR/int1_step.txt (or the file named as the first argument), written by ngspice's wrdata
with wr_singlescale and wr_vecnames: columns time, x1 and markers m0 (optional), m1, m2, each 1 over one
measured phase (m0 the AZ return, m1 P1, m2 P2; start edge to end). For each marker, in that order, it prints
    settle_ns = N    time from the phase's start edge until x1 stays within 0.1 % of the step to the
                     phase's final value (the value at the end of the phase).
Exits non-zero on a missing or garbled file or a marker with no window.
"""
import os
import sys

from nyameas.settle import SettleError, settle_time, windows


def read_columns(path):
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise SettleError(f"{path}: empty")
    names = lines[0]
    if names[0] != "time" or not {"x1", "m1", "m2"} <= set(names):
        raise SettleError(f"{path}: header must be 'time x1 [m0] m1 m2', got {' '.join(names)}")
    cols = {n: [] for n in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SettleError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            for n, w in zip(names, words):
                cols[n].append(float(w))
        except ValueError as error:
            raise SettleError(f"{path}:{number}: {error}")
    return cols


def main(argv):
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "int1_step.txt")
    try:
        cols = read_columns(path)
        t, x = cols["time"], cols["x1"]
        markers = [(m, label) for m, label in (("m0", "AZ"), ("m1", "P1"), ("m2", "P2")) if m in cols]
        for marker, label in markers:
            found = windows(t, cols[marker])
            if len(found) != 1:
                raise SettleError(f"{marker}: expected one window, found {len(found)}")
            t0, t1 = found[0]
            ns = settle_time(t, x, t0, t1) * 1e9
            print(f"# {label}: window {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
            print(f"settle_ns = {ns:.2f}")
    except (OSError, SettleError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
