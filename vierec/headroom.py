import argparse
import re

import numpy as np

from . import rawfile
from ._cli import line, run

VECTOR = re.compile(r"^hr_([a-z0-9]+(?:_[a-z0-9]+)*)__([a-z0-9_.]+)$")


def least(plots, groups, runs):
    """Least Vds - Vdsat (V) of each group over every point of every plot that holds
    vectors named hr_GROUP__DEVICE. Every such plot must hold the same devices, there must be
    `runs` of them, and every group of `groups` must be there."""
    found, devices = {}, None
    used = 0
    for plot in plots:
        names = sorted(n.lower() for n in plot.names if n.lower().startswith("hr_"))
        if not names:
            continue
        used += 1
        if devices is None:
            devices = names
        elif names != devices:
            raise ValueError(f"plot {plot.plotname!r} holds other devices than the first headroom plot: "
                             f"{sorted(set(names) ^ set(devices))}")
        for name in names:
            m = VECTOR.match(name)
            if not m:
                raise ValueError(f"vector {name!r} is not hr_GROUP__DEVICE")
            group = m.group(1)
            if group not in groups:
                raise ValueError(f"vector {name!r} is in no group of {', '.join(groups)}")
            values = plot[name]
            if np.iscomplexobj(values):
                if np.any(values.imag != 0):
                    raise ValueError(f"{name} is complex in plot {plot.plotname!r}")
                values = values.real
            if len(values) == 0 or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} has no finite values in plot {plot.plotname!r}")
            found[group] = min(found.get(group, np.inf), float(values.min()))
    if used != runs:
        raise ValueError(f"{used} plots hold headroom vectors, {runs} expected")
    missing = [g for g in groups if g not in found]
    if missing:
        raise ValueError(f"no device of group {', '.join(missing)}")
    return {g: found[g] for g in groups}


def main(argv):
    p = argparse.ArgumentParser(
        prog="python3 -m vierec.headroom",
        description="Least Vds - Vdsat of each device group from a headroom run; prints hr_GROUP_mv lines.")
    p.add_argument("rawfile")
    p.add_argument("--groups", nargs="+", required=True)
    p.add_argument("--runs", type=int, required=True, help="plots that must hold the headroom vectors")
    a = p.parse_args(argv)
    if len(set(a.groups)) != len(a.groups):
        p.error("a group is given twice")
    result = least(rawfile.read(a.rawfile), [g.lower() for g in a.groups], a.runs)
    print("\n".join(line(f"hr_{g}_mv", 1e3 * v) for g, v in result.items()))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.headroom"))
