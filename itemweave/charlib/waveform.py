"""Waveforms written by ngspice (``wrdata``) and threshold crossings on them.

ngspice's ``meas ... val=`` interpolates linearly between the time points its step
control chose; on a curved edge that error is a few tenths of a percent of a 20-80 %
transition, and it changes with the step sequence, which itself changes with the last
bits of the floating-point library (the same deck gave 0.3 % different transitions with
glibc's FMA and non-FMA exp/log).  Here the crossing is found on a cubic through the
four points around it, whose error is far below the integration's own.
"""
from __future__ import annotations

from pathlib import Path

__all__ = ["WRDATA_SETUP", "wrdata", "read_wrdata", "crossing"]

# one time column, a header line with the vector names, enough digits
WRDATA_SETUP = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def wrdata(path: Path, vectors: list[str]) -> str:
    return f"wrdata {path} {' '.join(vectors)}"


def read_wrdata(path: Path) -> dict[str, list[float]]:
    """{vector name (lower case, as in the header): values}, 'time' included."""
    lines = Path(path).read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    cols: list[list[float]] = [[] for _ in names]
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != len(names):
            continue
        for c, x in zip(cols, f):
            c.append(float(x))
    return dict(zip(names, cols))


def _cubic(ts, vs, t):
    """Lagrange polynomial through the points (ts, vs) at t."""
    s = 0.0
    for i, (ti, vi) in enumerate(zip(ts, vs)):
        w = vi
        for j, tj in enumerate(ts):
            if j != i:
                w *= (t - tj) / (ti - tj)
        s += w
    return s


def crossing(t: list[float], v: list[float], val: float, edge: str, td: float = 0.0) -> float | None:
    """Time of the first `edge` ('rise'|'fall') crossing of `val` after `td`, or None.

    The crossing interval [t[i-1], t[i]] is the one ngspice's meas would take; inside it
    the cubic through t[i-2..i+1] (fewer points at the ends of the record) is solved by
    bisection.  The interval brackets val, so the answer lies in it.
    """
    sign = 1.0 if edge == "rise" else -1.0
    n = len(t)
    for i in range(1, n):
        if t[i] <= td:
            continue
        a, b = sign * (v[i - 1] - val), sign * (v[i] - val)
        if a < 0.0 <= b:
            lo_i, hi_i = max(0, i - 2), min(n, i + 2)
            ts, vs = t[lo_i:hi_i], v[lo_i:hi_i]
            if len(set(ts)) < len(ts):        # a repeated time point (breakpoint): linear
                return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            lo, hi = max(t[i - 1], td), t[i]
            f_lo = sign * (_cubic(ts, vs, lo) - val)
            f_hi = sign * (_cubic(ts, vs, hi) - val)
            if not (f_lo < 0.0 <= f_hi):    # td inside the interval past the crossing, or an overshoot
                x = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
                if x < td:
                    continue
                return x
            while hi - lo > 1e-18:
                mid = 0.5 * (lo + hi)
                if sign * (_cubic(ts, vs, mid) - val) < 0.0:
                    lo = mid
                else:
                    hi = mid
            return 0.5 * (lo + hi)
    return None
