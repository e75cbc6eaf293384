"""Figures of the sequencer's OpenROAD flow (flow/run.sh): router violations and worst slacks.

Reads the detailed router's log (ORFS 5_2_route.log) and the logs of flow/sta.tcl, one a corner. It prints
    route_violations = N      the router's final count (the last 'Number of violations = N' line, DRT-0199)
    setup_slack_ns = X        worst max-path slack (setup, recovery, port paths) over the corners given
    hold_slack_ns = X         worst min-path slack (hold, removal) over the corners given
    setup_slack_CORNER_ns, hold_slack_CORNER_ns   each corner's own figure
Exits non-zero on a missing or garbled log, a corner given twice, or a log without exactly one setup
and one hold line: a figure that can't be read is a failure, never a zero.
"""
import argparse
import math
import re
import sys

ROUTE_RE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
STA_RE = re.compile(r"^nyacap_sta corner=(\w+) check=(setup|hold) slack_ns=(\S+)\s*$")


class FlowReportError(Exception):
    pass


def route_violations(text):
    """The router's final violation count: the last DRT-0199 line of its log."""
    counts = [int(m.group(1)) for m in (ROUTE_RE.search(line) for line in text.splitlines()) if m]
    if not counts:
        raise FlowReportError("route log: no 'Number of violations' line (DRT-0199)")
    return counts[-1]


def sta_slacks(text):
    """(corner, setup_ns, hold_ns) from one flow/sta.tcl log."""
    found = {}
    corner = None
    for line in text.splitlines():
        m = STA_RE.match(line.strip())
        if not m:
            if line.startswith("nyacap_sta"):
                raise FlowReportError(f"sta log: unparsed line '{line.strip()}'")
            continue
        c, check, value = m.groups()
        if corner is not None and c != corner:
            raise FlowReportError(f"sta log: corners {corner} and {c} in one log")
        corner = c
        if check in found:
            raise FlowReportError(f"sta log: {check} slack of {c} twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"sta log: {check} slack of {c} is '{value}'")
        if not math.isfinite(slack):
            raise FlowReportError(f"sta log: {check} slack of {c} is {value} (no path timed)")
        found[check] = slack
    if set(found) != {"setup", "hold"}:
        raise FlowReportError(f"sta log: expected one setup and one hold line, got {sorted(found) or 'none'}")
    return corner, found["setup"], found["hold"]


def report(route_text, sta_texts):
    """Figures as (name, value) pairs, worst of the corners first."""
    if len(sta_texts) < 2:
        raise FlowReportError(f"{len(sta_texts)} corner log(s): the slow and the fast corner are both needed")
    per_corner = {}
    for text in sta_texts:
        corner, setup, hold = sta_slacks(text)
        if corner in per_corner:
            raise FlowReportError(f"corner {corner} given twice")
        per_corner[corner] = (setup, hold)
    figures = [
        ("route_violations", route_violations(route_text)),
        ("setup_slack_ns", min(s for s, _ in per_corner.values())),
        ("hold_slack_ns", min(h for _, h in per_corner.values())),
    ]
    for corner, (setup, hold) in per_corner.items():
        figures.append((f"setup_slack_{corner}_ns", setup))
        figures.append((f"hold_slack_{corner}_ns", hold))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta", action="append", default=[], help="a flow/sta.tcl log, one a corner")
    args = parser.parse_args(argv)
    try:
        with open(args.route_log) as f:
            route_text = f.read()
        sta_texts = []
        for path in args.sta:
            with open(path) as f:
                sta_texts.append(f.read())
        figures = report(route_text, sta_texts)
    except (OSError, FlowReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
