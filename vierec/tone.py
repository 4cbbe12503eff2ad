import argparse
import sys

import numpy as np

from . import rawfile, spectrum
from ._cli import line, run

WHATS = ("thd", "gain", "amplitude", "phase")


def _request(text):
    parts = text.split(":")
    if len(parts) not in (3, 4) or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:WHAT:SIGNAL[:REF]")
    return tuple(parts) if len(parts) == 4 else tuple(parts) + (None,)


def figure(plot, what, sig, ref, f0, skip, periods, **kw):
    t = plot.scale
    a = spectrum.tone(t, plot.signal(sig), f0, skip, periods, **kw)
    b = spectrum.tone(t, plot.signal(ref), f0, skip, periods, **kw) if ref else None
    if what == "thd":
        return a.thd_db
    if what == "amplitude":
        return a.amplitude
    if what == "gain":
        return 20 * np.log10(a.amplitude / b.amplitude)
    dphi = a.phase - (b.phase if b else 0.0)
    return float(np.degrees(np.angle(np.exp(1j * dphi))))


def main(argv):
    p = argparse.ArgumentParser(
        prog="python3 -m vierec.tone",
        description="Coherent FFT of a tone in a transient; print `name = number` lines. "
                    "A signal is a vector name or the difference 'a-b' of two.")
    p.add_argument("rawfile")
    p.add_argument("--plot", help="plot index or plot name (default: the only transient holding the signals)")
    p.add_argument("--freq", type=float, required=True, help="tone frequency, Hz")
    p.add_argument("--skip", type=int, required=True, help="whole periods discarded, counted from t = 0")
    p.add_argument("--periods", type=int, required=True, help="whole periods analysed")
    p.add_argument("--harmonics", type=int, default=10, help="THD counts harmonics 2..H (default 10)")
    p.add_argument("--points-per-period", type=int, default=256)
    p.add_argument("--print", dest="prints", action="append", type=_request, default=[],
                   metavar="NAME:WHAT:SIGNAL[:REF]", help="repeatable. WHAT: thd (dB), gain (dB, needs REF), amplitude (peak), "
                        "phase (deg of the cosine, minus REF's if given)")
    p.add_argument("--signal")
    p.add_argument("--ref")
    p.add_argument("--name")
    p.add_argument("--what", choices=WHATS, default="thd")
    a = p.parse_args(argv)
    reqs = list(a.prints)
    if a.signal or a.name or a.ref:
        if not (a.signal and a.name):
            p.error("--signal needs --name (and --name needs --signal)")
        reqs.append((a.name, a.what, a.signal, a.ref))
    if not reqs:
        p.error("nothing to print: give --print or --signal/--name")
    for name, what, sig, ref in reqs:
        if what not in WHATS:
            p.error(f"{name}: unknown WHAT {what!r}, not one of {', '.join(WHATS)}")
        if (what == "gain") != bool(ref) and what != "phase":
            p.error(f"{name}: {what} " + ("needs a reference" if what == "gain" else "takes no reference"))
    needs = [s for r in reqs for s in r[2:] if s]
    plot = rawfile.select(rawfile.read(a.rawfile), a.plot, needs=needs, scale="time")
    if plot.names[0].lower() != "time":
        raise ValueError(f"plot {plot.plotname!r} is not a transient")
    for s in needs:
        plot.signal(s)
    failed = 0
    for name, what, sig, ref in reqs:
        try:
            print(line(name, figure(plot, what, sig, ref, a.freq, a.skip, a.periods,
                                    harmonics=a.harmonics, points_per_period=a.points_per_period)))
        except (rawfile.RawFileError, ValueError) as e:
            print(f"vierec.tone: error: {name}: {e}", file=sys.stderr)
            failed = 1
    return failed


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.tone"))
