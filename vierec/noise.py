import argparse
import re

import numpy as np

from . import figures, rawfile
from ._cli import line, run

EDGE_TOL = 1e-6  # relative: a band edge this close outside the data is taken at the data's end


def _at(f, s, x):
    i = int(np.clip(np.searchsorted(f, x, "right") - 1, 0, len(f) - 2))
    fa, fb, sa, sb = f[i], f[i + 1], s[i], s[i + 1]
    if sa > 0 and sb > 0:
        return sa * (sb / sa) ** (np.log(x / fa) / np.log(fb / fa))
    return sa + (sb - sa) * (x - fa) / (fb - fa)


def _segments(fa, fb, sa, sb):
    b = np.log(fb / fa)
    with np.errstate(all="ignore"):
        c = np.log(sb / sa) + b
        g = np.where(np.abs(c) > 1e-9, np.expm1(c) / c, 1 + c / 2)
        power_law = sa * fa * b * g
    return np.where((sa > 0) & (sb > 0), power_law, 0.5 * (sa + sb) * (fb - fa))


def integrate(f, density, f1, f2):
    """Vrms of a noise density (V/sqrt(Hz)) over the band [f1, f2] (either order).

    The power density is taken as a power law of f between neighbouring points (a straight
    line in log-log), which is integrated exactly; the band edges are interpolated the same
    way, as ngspice integrates its noise2 totals. Exact for white, 1/f and 1/f^2
    densities; across a one-pole corner the Vrms comes out low by at most 0.6 % at 5 points
    per decade, 0.15 % at 10 and 0.04 % at 20 (a two-pole corner: 0.9, 0.22, 0.06 %).
    Segments with a zero end fall back to the linear trapezoid."""
    f = np.asarray(f)
    d = np.asarray(density)
    if np.iscomplexobj(f) and np.any(f.imag != 0) or np.iscomplexobj(d) and np.any(d.imag != 0):
        raise ValueError("frequency or noise density is complex")
    f, d = f.real.astype(float), d.real.astype(float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise ValueError(f"frequency and density must be 1-D of equal length >= 2 ({f.shape}, {d.shape})")
    if not (np.all(np.isfinite(f)) and f[0] > 0 and np.all(np.diff(f) > 0)):
        raise ValueError("frequency must be positive and strictly increasing")
    if not np.all(d >= 0) or not np.all(np.isfinite(d)):
        raise ValueError("noise density holds a negative, nan or inf value")
    lo, hi = sorted((float(f1), float(f2)))
    if not (np.isfinite(lo) and np.isfinite(hi)) or lo == hi:
        raise ValueError(f"band {f1} .. {f2} Hz is empty or not finite")
    if lo < f[0] * (1 - EDGE_TOL) or hi > f[-1] * (1 + EDGE_TOL):
        raise ValueError(f"band {lo:g} .. {hi:g} Hz is outside the data {f[0]:g} .. {f[-1]:g} Hz")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    s = d ** 2
    inner = (f > lo) & (f < hi)
    fk = np.concatenate(([lo], f[inner], [hi]))
    sk = np.concatenate(([_at(f, s, lo)], s[inner], [_at(f, s, hi)]))
    return float(np.sqrt(np.sum(_segments(fk[:-1], fk[1:], sk[:-1], sk[1:]))))


def device_totals(names):
    """Per-device output noise vectors of an ngspice noise summary: every onoise_ vector that is not
    a component of another (a component is a device's vector name followed by _ and the source)."""
    names = [n for n in names if n.lower().startswith("onoise_") and n.lower() != "onoise_spectrum"]
    known = set(names)
    return [n for n in dict.fromkeys(names)
            if not any(n[i] == "_" and n[:i] in known for i in range(len("onoise_"), len(n)))]


def share(plot, pattern):
    """Input-referred density (V/sqrt(Hz)) of the devices whose output noise vectors match PATTERN:
    their output noise powers summed and divided by the squared gain onoise/inoise at each frequency."""
    chosen = [n for n in device_totals(plot.names) if re.search(pattern, n, re.I)]
    if not chosen:
        raise ValueError(f"no device noise vector matches {pattern!r} in plot {plot.plotname!r}")
    out = np.abs(np.asarray(plot["onoise_spectrum"]))
    inp = np.abs(np.asarray(plot["inoise_spectrum"]))
    if np.any(out <= 0) or np.any(inp <= 0) or not (np.all(np.isfinite(out)) and np.all(np.isfinite(inp))):
        raise ValueError("onoise_spectrum or inoise_spectrum holds a zero, nan or inf value")
    power = sum(np.abs(np.asarray(plot[n])) ** 2 for n in chosen)
    return np.sqrt(power) * inp / out


def main(argv):
    p = argparse.ArgumentParser(
        prog="python3 -m vierec.noise",
        description="Integrate a .noise density over a band; print `name = number` lines.")
    p.add_argument("rawfile")
    p.add_argument("--plot", help="plot index or plot name (default: the only frequency sweep holding the vector)")
    p.add_argument("--vector", required=True, help="e.g. inoise_spectrum or onoise_spectrum")
    p.add_argument("--band", nargs=2, type=float, required=True, metavar=("F1", "F2"))
    p.add_argument("--name", help="print NAME = Vrms * scale")
    p.add_argument("--scale", type=float, default=1.0)
    p.add_argument("--nef", metavar="NAME", help="print NAME = NEF (BW = the band's width)")
    p.add_argument("--current-a", type=float, help="LNA supply current for --nef, A")
    p.add_argument("--current-from", metavar="EXPR",
                   help="LNA supply current for --nef as |EXPR| of the one single-point plot (an operating point) that holds it")
    p.add_argument("--temp-c", type=float, help="temperature for --nef, Celsius")
    p.add_argument("--dr", metavar="NAME", help="print NAME = 20 log10(2.828 mVrms / Vrms), dB")
    p.add_argument("--share", nargs=2, action="append", default=[], metavar=("NAME", "PATTERN"),
                   help="print NAME = input-referred Vrms * scale of the devices matching PATTERN (a noise summary)")
    a = p.parse_args(argv)
    if not (a.name or a.nef or a.dr or a.share):
        p.error("nothing to print: give --name, --nef, --dr or --share")
    if a.nef and ((a.current_a is None) == (a.current_from is None) or a.temp_c is None):
        p.error("--nef needs --temp-c and one of --current-a and --current-from")
    plots = rawfile.read(a.rawfile)
    plot = rawfile.select(plots, a.plot, needs=[a.vector], scale="frequency")
    if a.current_from:
        a.current_a = abs(rawfile.single_point(plots, a.current_from))
    if plot.names[0].lower() != "frequency":
        raise ValueError(f"plot {plot.plotname!r} is not a frequency sweep")
    vrms = integrate(plot.scale, plot[a.vector], *a.band)
    out = []
    if a.name:
        out.append(line(a.name, vrms * a.scale))
    if a.nef:
        out.append(line(a.nef, figures.nef(vrms, a.current_a, a.temp_c, abs(a.band[1] - a.band[0]))))
    if a.dr:
        out.append(line(a.dr, figures.dr_db(vrms)))
    for name, pattern in a.share:
        out.append(line(name, integrate(plot.scale, share(plot, pattern), *a.band) * a.scale))
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.noise"))
