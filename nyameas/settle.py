"""Settling time of a sampled waveform to a fraction of its step.

A phase starts at an edge t0 and ends at t1. The step is the change of x from just before t0 to the
phase's final value x(t1). The settling time is the time from t0 until x stays within tol * |step|
of the final value up to t1 (the last exit from that band, interpolated linearly between samples).
"""
import math


class SettleError(ValueError):
    """Input that cannot give a settling time."""


def _interp(t, x, at):
    """Linear interpolation of x(t) at time 'at' (t increasing)."""
    if at <= t[0]:
        return x[0]
    for i in range(1, len(t)):
        if t[i] >= at:
            t0, t1 = t[i - 1], t[i]
            if t1 == t0:
                return x[i]
            return x[i - 1] + (x[i] - x[i - 1]) * (at - t0) / (t1 - t0)
    return x[-1]


def settle_time(t, x, t0, t1, tol=1e-3):
    """Time from t0 until x stays within tol * |x(t1) - x(t0-)| of x(t1); t in seconds, result in seconds."""
    if len(t) != len(x) or len(t) < 3:
        raise SettleError("time and value lists must have the same length (>= 3)")
    if any(not math.isfinite(v) for v in list(t) + list(x)):
        raise SettleError("non-finite sample")
    if any(t[i] < t[i - 1] for i in range(1, len(t))):
        raise SettleError("time must not decrease")
    if not (t[0] < t0 < t1 <= t[-1]):
        raise SettleError(f"window {t0}..{t1} not inside the data {t[0]}..{t[-1]}")
    before = _interp(t, x, t0)
    final = _interp(t, x, t1)
    step = abs(final - before)
    if step == 0.0:
        raise SettleError("no step in the window")
    band = tol * step
    last_out = None
    for i in range(len(t)):
        if t0 <= t[i] <= t1 and abs(x[i] - final) > band:
            last_out = i
    if last_out is None:
        return 0.0
    j = last_out + 1
    if j >= len(t) or t[j] > t1:
        return t[last_out] - t0
    # crossing of the band edge between samples last_out and j
    e0 = abs(x[last_out] - final) - band
    e1 = abs(x[j] - final) - band
    frac = e0 / (e0 - e1) if e0 != e1 else 1.0
    return t[last_out] + frac * (t[j] - t[last_out]) - t0


def windows(t, marker, level=0.5):
    """(start, end) times of each interval where marker > level."""
    out, start = [], None
    for i in range(len(t)):
        high = marker[i] > level
        if high and start is None:
            start = t[i]
        elif not high and start is not None:
            out.append((start, t[i - 1]))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out
