import argparse
import csv
import io
import re
from pathlib import Path

from ._cli import run

WHERE = re.compile(r"^(?P<corner>\w+) (?P<param>\w+)=(?P<value>[-+0-9.e]+)$")


def held_up_to(amplitudes, gains, tol_db):
    """Largest amplitude up to which every gain stays within tol_db of the gain at amplitude 0."""
    points = sorted(zip(map(float, amplitudes), map(float, gains)))
    if len({a for a, _ in points}) != len(points):
        raise ValueError("an amplitude is given twice")
    if not points or points[0][0] != 0:
        raise ValueError("no run at amplitude 0, the reference")
    reference = points[0][1]
    last = 0.0
    for amplitude, gain in points:
        if abs(gain - reference) > tol_db:
            break
        last = amplitude
    return last


def read_values(text, row, param):
    """{corner: {amplitude: value}} of ROW from signoff's spec/values.csv, whose `where` is
    `CORNER PARAM=VALUE` for a sweep with --at."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValueError("not a values.csv with row, where and value columns")
    runs = {}
    for r in rows:
        if r["row"] != row:
            continue
        m = WHERE.match(r["where"] or "")
        if not m or m["param"] != param:
            raise ValueError(f"cannot read where {r['where']!r} of row {row}")
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise ValueError(f"no value of {row} at {r['where']}") from None
        at = runs.setdefault(m["corner"], {})
        if float(m["value"]) in at:
            raise ValueError(f"{row} twice at {r['where']}")
        at[float(m["value"])] = value
    return runs


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.overload",
                                description="Spike gain against LFP amplitude from signoff's spec/values.csv of a --at sweep.")
    p.add_argument("values")
    p.add_argument("--row", default="spike_gain_under_lfp")
    p.add_argument("--param", default="lfp_mvpp")
    p.add_argument("--tol-db", type=float, default=1.0)
    p.add_argument("--expect", type=int, required=True, help="number of amplitudes each corner must hold")
    p.add_argument("--corners", nargs="+", required=True)
    a = p.parse_args(argv)
    try:
        text = Path(a.values).read_text(errors="replace")
    except OSError as e:
        raise ValueError(f"cannot read {a.values}: {e.strerror}") from None
    runs = read_values(text, a.row, a.param)
    for corner in a.corners:
        if len(runs.get(corner, {})) != a.expect:
            raise ValueError(f"{len(runs.get(corner, {}))} of {a.expect} runs at {corner} in {a.values}")
    print(f"{'corner':>8} {a.param:>10} {a.row:>22} {'change dB':>10}")
    held = {}
    for corner in a.corners:
        amplitudes = sorted(runs[corner])
        gains = [runs[corner][v] for v in amplitudes]
        held[corner] = held_up_to(amplitudes, gains, a.tol_db)
        for v, g in zip(amplitudes, gains):
            print(f"{corner:>8} {v:10g} {g:22.3f} {g - gains[0]:10.3f}")
    for corner in a.corners:
        print(f"{corner}: largest {a.param} with {a.row} within {a.tol_db:g} dB of its value at 0: {held[corner]:g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.overload"))
