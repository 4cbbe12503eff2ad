import argparse

import numpy as np

from . import rawfile
from ._cli import line, run

KINDS = ("near", "near-rel", "within")


def settled_at(t, inside):
    """Time from which `inside` holds to the end of the record: 0 if it always held,
    else the time of the first sample of the final run of True. Raises if it ends False."""
    t = np.asarray(t, float)
    inside = np.asarray(inside, bool)
    if t.ndim != 1 or t.shape != inside.shape or len(t) < 2:
        raise ValueError("time and test must be 1-D of equal length >= 2")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must be strictly increasing")
    if not inside[-1]:
        raise ValueError(f"not settled at the end of the record ({t[-1]:g} s)")
    outside = np.flatnonzero(~inside)
    return float(t[0]) if len(outside) == 0 else float(t[outside[-1] + 1])


def _criterion(text, kind):
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL:EXPR:TOL")
    label, expr, tol = parts
    try:
        tol = float(tol)
    except ValueError:
        raise argparse.ArgumentTypeError(f"tolerance {tol!r} is not a number") from None
    if not tol > 0:
        raise argparse.ArgumentTypeError(f"tolerance {tol} must be positive")
    return kind, label, expr, tol


def main(argv):
    p = argparse.ArgumentParser(
        prog="python3 -m vierec.settle",
        description="Settling time of a transient against tolerances; prints `name = number` lines. "
                    "A criterion still outside its tolerance at the end of the window is an error.")
    p.add_argument("rawfile")
    p.add_argument("--plot", help="transient plot index or name (default: the only transient holding every signal)")
    p.add_argument("--near", action="append", default=[], type=lambda s: _criterion(s, "near"),
                   metavar="LABEL:EXPR:TOL", help="|EXPR(t) - EXPR(op)| <= TOL; op is the single-point plot")
    p.add_argument("--near-rel", action="append", default=[], type=lambda s: _criterion(s, "near-rel"),
                   metavar="LABEL:EXPR:FRAC", help="|EXPR(t) - EXPR(op)| <= FRAC |EXPR(op)|")
    p.add_argument("--within", action="append", default=[], type=lambda s: _criterion(s, "within"),
                   metavar="LABEL:EXPR:TOL", help="|EXPR(t)| <= TOL")
    p.add_argument("--until", type=float, help="judge only up to this time, s (default: the record's end)")
    p.add_argument("--hold", type=float, default=0.0,
                   help="the window must hold this long past the latest settling time, s")
    p.add_argument("--name", required=True, help="print NAME = latest settling time * scale")
    p.add_argument("--each", action="store_true", help="also print NAME_LABEL for every criterion")
    p.add_argument("--scale", type=float, default=1.0)
    a = p.parse_args(argv)
    criteria = a.near + a.near_rel + a.within
    if not criteria:
        p.error("no criterion: give --near, --near-rel or --within")

    plots = rawfile.read(a.rawfile)
    tran = rawfile.select(plots, a.plot, needs=[c[2] for c in criteria], scale="time")
    t = tran.scale
    end = t[-1] if a.until is None else a.until
    if not t[0] < end <= t[-1]:
        raise ValueError(f"window end {end:g} s is outside the record {t[0]:g} .. {t[-1]:g} s")
    keep = t <= end

    times = {}
    for kind, label, expr, tol in criteria:
        x = np.real(tran.signal(expr))
        if kind == "within":
            inside = np.abs(x) <= tol
        else:
            ref = rawfile.single_point(plots, expr)
            limit = tol if kind == "near" else tol * abs(ref)
            inside = np.abs(x - ref) <= limit
        try:
            times[label] = settled_at(t[keep], inside[keep])
        except ValueError as e:
            raise ValueError(f"{label} ({expr}): {e}") from None

    latest = max(times.values())
    if latest + a.hold > end:
        raise ValueError(f"settled at {latest:g} s, but the window ends {end - latest:g} s later, "
                         f"under the hold of {a.hold:g} s")
    out = [line(a.name, latest * a.scale)]
    if a.each:
        out += [line(f"{a.name}_{label}", v * a.scale) for label, v in times.items()]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.settle"))
