import argparse
import re
from pathlib import Path

from ._cli import run

RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) (?P<param>\w+)=(?P<value>[-+0-9.e]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)$")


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


def read_runs(text, bench, param):
    """{amplitude: {figure: value}} from the `BENCH CORNER PARAM=VALUE: name=value, ...` lines."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        m = RUN.match(line.strip())
        if not m or m["param"] != param:
            raise ValueError(f"cannot read the run line {line.strip()!r}")
        figures = {}
        for item in m["figures"].split(", "):
            f = FIGURE.match(item)
            if not f:
                raise ValueError(f"cannot read {item!r} in {line.strip()!r}")
            figures[f[1]] = float(f[2])
        runs[float(m["value"])] = figures
    return runs


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.overload",
                                description="Spike gain against LFP amplitude from a `signoff sim --at` log.")
    p.add_argument("log")
    p.add_argument("--bench", default="overload")
    p.add_argument("--param", default="lfp_mvpp")
    p.add_argument("--gain", default="spike_gain_db")
    p.add_argument("--tol-db", type=float, default=1.0)
    p.add_argument("--expect", type=int, required=True, help="number of runs the log must hold")
    a = p.parse_args(argv)
    try:
        text = Path(a.log).read_text(errors="replace")
    except OSError as e:
        raise ValueError(f"cannot read {a.log}: {e.strerror}") from None
    runs = read_runs(text, a.bench, a.param)
    if len(runs) != a.expect:
        raise ValueError(f"{len(runs)} of {a.expect} runs in {a.log}")
    missing = [v for v, f in runs.items() if a.gain not in f]
    if missing:
        raise ValueError(f"no {a.gain} at {a.param} = {', '.join(map(str, sorted(missing)))}")
    amplitudes = sorted(runs)
    gains = [runs[v][a.gain] for v in amplitudes]
    last = held_up_to(amplitudes, gains, a.tol_db)
    print(f"{a.param:>10} {a.gain:>16} {'change dB':>10}")
    for v, g in zip(amplitudes, gains):
        print(f"{v:10g} {g:16.3f} {g - gains[0]:10.3f}")
    print(f"largest {a.param} with {a.gain} within {a.tol_db:g} dB of its value at 0: {last:g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.overload"))
