import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import oplog
from ._cli import run
from .figures import K_B, Q_E, kelvin

ROOT = Path(__file__).resolve().parents[1]
CORES = {"lna_core": "xdut.xopen.xlna.xcore", "pga_core": "xdut.xopen.xpga.xcore"}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\b", re.I)
PRINTED = re.compile(r"^@n\.(\S+)\[vds\]\s*=\s*(\S+)$", re.I)
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


def devices(netlist, subckt):
    """(instance, type) of every sg13_lv MOS inside .subckt SUBCKT of a netlist."""
    inside, found = False, []
    for raw in Path(netlist).read_text().splitlines():
        text = raw.split(";")[0].strip()
        low = text.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt
        elif low.startswith(".ends"):
            inside = False
        elif inside and (m := MOS.match(text)):
            found.append((m.group(1).lower(), m.group(6).lower()))
    if not found:
        raise ValueError(f"no sg13_lv MOS in .subckt {subckt} of {netlist}")
    return found


def corners(limits):
    with open(limits, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def deck(corner, devs):
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"vierec headroom at {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".include {MODELS}/diodes.lib",
        *[f".include {ROOT / 'ip' / n}.spice" for n in ("bias", "pr_bias", "pseudores", "lna_core", "pga_core",
                                                        "lna", "pga", "vierec")],
        f".include {ROOT / 'benches' / 'datum.inc'}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option gmin=1e-15",
        f"vdd vdd vss {corner['vdd']}",
        f"vlna vdd_lna vss {corner['vdd']}",
        f"vrange range vss {corner['vdd']}",
        "vsp inp vss 0",
        "vsn inn vss 0",
        "xdut inp inn outp outn range vdd_lna vdd vss vierec",
        "cloadp outp vss 2p",
        "cloadn outn vss 2p",
        ".control",
        "op",
        *[f"print @n.{path}.{inst}.nsg13_lv_{kind}[vds]" for path, inst, kind in devs],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, devs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{osdi / n}'\n" for n in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "headroom.sp").write_text(deck(corner, devs).replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    env = dict(os.environ, HOME=str(folder))
    r = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, env=env, capture_output=True, text=True,
                       timeout=600)
    (folder / "headroom.log").write_text(r.stdout + r.stderr)
    vds = {}
    for text in r.stdout.splitlines():
        if m := PRINTED.match(text.strip()):
            vds[m.group(1).lower()] = float(m.group(2))
    want = {f"{p}.{i}.nsg13_lv_{k}" for p, i, k in devs}
    if r.returncode != 0 or set(vds) != want:
        raise ValueError(f"ngspice at {corner['name']} gave {len(vds)} of {len(want)} Vds values "
                         f"(exit {r.returncode}); see {folder / 'headroom.log'}")
    try:
        oplog.check(r.stdout + r.stderr)
    except ValueError as e:
        raise ValueError(f"{corner['name']}: {e}; see {folder / 'headroom.log'}") from None
    return vds


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.headroom",
                                description="Vds of every OTA device against 5 UT at the operating point.")
    p.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    p.add_argument("--limits", default=str(ROOT / "signoff" / "vierec.limits.toml"))
    p.add_argument("--out", default=str(ROOT / "build" / "headroom"))
    a = p.parse_args(argv)
    table = corners(a.limits)
    devs = [(path, inst, kind) for cell, path in CORES.items()
            for inst, kind in devices(ROOT / "ip" / f"{cell}.spice", cell)]
    results = {}
    for name in a.corners:
        if name not in table:
            raise ValueError(f"no corner {name!r} in {a.limits}")
        results[name] = simulate(table[name], devs, Path(a.out) / name)

    ut = {n: K_B * kelvin(table[n]["temp"]) / Q_E for n in a.corners}
    print(f"{'device':<40}" + "".join(f"{n + ' Vds mV':>16}{'- 5 UT':>9}" for n in a.corners))
    short = 0
    for path, inst, kind in devs:
        key = f"{path}.{inst}.nsg13_lv_{kind}"
        cells = ""
        for n in a.corners:
            vds = abs(results[n][key])
            margin = vds - 5 * ut[n]
            short += margin < 0
            cells += f"{vds * 1e3:16.1f}{margin * 1e3:9.1f}"
        print(f"{path.split('.')[-2] + '.' + inst:<40}" + cells)
    print(f"devices under 5 UT: {short} (corner and device pairs); diode-connected devices and closed "
          f"switches are listed too")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.headroom"))
