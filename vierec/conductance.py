import argparse
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

from . import oplog
from ._cli import run

# the kit's cells, by the devices that ngspice makes of them
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_PARAMETERS = ("gm", "gds", "gmb", "gjs", "gjd", "sdint")
NO_DC_PATH = ("cap_cmim", "cparasitic")
KIT_PORTS = dict({cell: 4 for cell in MOS}, ddnwpsub=2, rppd=3, cap_cmim=2, cparasitic=2)

# nodes joined by more than this are one node (the cmim's series resistor, a bench's short)
JOIN_SIEMENS = 1e-3

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\S+")
PRINTED = re.compile(r"^(@\S+\[\w+\])\s*=\s*(\S+)\s*$")
STATE = re.compile(r"^conductance state (\S+)$")


def number(text):
    """A SPICE number with its scale suffix, or None for an expression."""
    m = NUMBER.match(text.lower())
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def logical_lines(text, where, title=False):
    """(line number, words) of each netlist line, continuations joined and comments dropped; a
    deck's first line is its title."""
    out = []
    for index, raw in enumerate(text.split("\n"), 1):
        if title and index == 1:
            continue
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise ValueError(f"{where}:{index}: continuation without a line")
            out[-1][1].extend(TOKEN.findall(stripped[1:]))
            continue
        out.append((index, TOKEN.findall(stripped)))
    return out


def read_netlist(cells_path, deck_path):
    """Subcircuits and top-level elements of a run's cells and deck, in order; the control block is
    skipped. The deck may include only the cells and the kit's own files (whole paths)."""
    cells, top, current, control = {}, [], None, False
    for path, title in ((cells_path, False), (deck_path, True)):
        where = Path(path).name
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as e:
            raise ValueError(f"cannot read {path}: {e.strerror}") from None
        for line_number, words in logical_lines(text, where, title):
            key = words[0].lower()
            if key in (".include", ".inc", ".lib") and not control:
                target = words[1].strip("\"'") if len(words) > 1 else ""
                if target != Path(cells_path).name and not Path(target).is_absolute():
                    raise ValueError(f"{where}:{line_number}: the survey does not follow {' '.join(words)}")
            if control:
                control = key != ".endc"
                continue
            if key == ".control":
                control = True
            elif key == ".subckt":
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = cells[words[1].lower()] = {"ports": ports, "body": []}
            elif key.startswith(".ends"):
                current = None
            elif key.startswith("."):
                continue
            else:
                (current["body"] if current is not None else top).append((f"{where}:{line_number}", words))
    return cells, top


def flatten(cells, body, prefix="", nodes=None, out=None):
    """Leaf elements as (kind, path, nodes, parameters, where): kind is a kit cell name or an
    element letter, path the name ngspice gives the instance, nodes its flattened node names."""
    nodes = nodes or {}
    out = [] if out is None else out
    for where, words in body:
        name = words[0].lower()
        plain = [w.lower() for w in words[1:] if "=" not in w]
        parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)

        def net(local):
            if local in nodes:
                return nodes[local]
            return local if not prefix or local in ("0", "gnd") else prefix + local

        path = prefix + name
        if name[0] == "x":
            if len(plain) < 2:
                raise ValueError(f"{where}: cannot read instance {words[0]}")
            cell, connected = plain[-1], [net(n) for n in plain[:-1]]
            if cell in cells:
                ports = cells[cell]["ports"]
                if len(ports) != len(connected):
                    raise ValueError(f"{where}: {words[0]} gives {len(connected)} nodes to {cell}, which has {len(ports)}")
                flatten(cells, cells[cell]["body"], path + ".", dict(zip(ports, connected)), out)
            elif cell in KIT_PORTS:
                if len(connected) != KIT_PORTS[cell]:
                    raise ValueError(f"{where}: {words[0]} gives {len(connected)} nodes to {cell}, which has {KIT_PORTS[cell]}")
                out.append((cell, path, connected, parameters, where))
            else:
                raise ValueError(f"{where}: {words[0]} instantiates {cell}, which is neither a subcircuit here nor a kit cell that the survey reads")
        elif name[0] in "rcvid":
            if len(plain) < 2:
                raise ValueError(f"{where}: cannot read element {words[0]}")
            value = plain[2] if len(plain) > 2 else parameters.get("r", "")
            out.append((name[0], path, [net(n) for n in plain[:2]], dict(parameters, value=value), where))
        else:
            raise ValueError(f"{where}: element {words[0]} is of a kind that the survey does not read")
    return out


def elements(rundir):
    cells, top = read_netlist(Path(rundir) / "cells.spice", Path(rundir) / "run.sp")
    return flatten(cells, top)


def probes(kind, path, parameters):
    """The operating-point quantities that one leaf element needs, as ngspice names them."""
    if kind in MOS:
        return [f"@n.{path}.n{kind}[{p}]" for p in MOS_PARAMETERS]
    if kind == "ddnwpsub":
        edge = "douteredgexds" if (number(parameters.get("xd", "0")) or 0.0) >= 0.6 else "douteredge0"
        return [f"@d.{path}.douter[gd]", f"@d.{path}.{edge}[gd]"]
    if kind == "rppd":
        return [f"@n.{path}.nr1[r_ac]"]
    if kind == "d":
        return [f"@{path}[gd]"]
    if kind == "r" and number(parameters["value"]) is None:
        return [f"@{path}[resistance]"]
    if kind in NO_DC_PATH or kind in "rcvi":
        return []
    raise ValueError(f"no conductance is known for a {kind} ({path})")


def probe_deck(rundir, states):
    """run.sp with its control block replaced by operating points that print every probe."""
    lines = []
    for kind, path, nodes, parameters, where in elements(rundir):
        lines += [f"print {p}" for p in probes(kind, path, parameters)]
    text = (Path(rundir) / "run.sp").read_text(errors="replace")
    deck, control = [], False
    for raw in text.split("\n"):
        key = raw.strip().lower()
        if key.startswith(".control"):
            control = True
        elif control:
            control = not key.startswith(".endc")
        elif key == ".end":
            continue
        else:
            deck.append(raw)
    deck.append(".control")
    for name, commands in states:
        deck += [c.strip() for c in commands.split(";") if c.strip()]
        deck += ["op", f"echo conductance state {name}"] + lines
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def read_prints(text):
    """{state: {probe: value}} from the log of the probe deck."""
    states, values = {}, None
    for line in text.split("\n"):
        line = line.strip()
        m = STATE.match(line)
        if m:
            values = states.setdefault(m.group(1), {})
            continue
        m = PRINTED.match(line)
        if m:
            if values is None:
                raise ValueError(f"a value is printed before any state: {line}")
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise ValueError(f"cannot read the value of {m.group(1)}: {m.group(2)!r}") from None
    if not states:
        raise ValueError("the log holds no state of the survey")
    return states


class Nodes:
    """Nodes joined by sources and low resistances, and each device's terminal matrix on them."""

    def __init__(self):
        self.parent = {}
        self.devices = []

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def matrix(self, label, terminals, y, names):
        """A device's terminal conductance matrix y[row][column] (current into the row's terminal
        per volt on the column's), its terminals' nodes and their names (d, g, s, b, ...)."""
        for node in terminals:
            self.find(node)
        self.devices.append((label, terminals, y, names))

    def conductance(self, a, b, g, label):
        self.matrix(label, [a, b], [[g, -g], [-g, g]], ["1", "2"])

    def totals(self):
        """{node: (conductance to the rest, member nodes, [(device, terminals, its share)])} of each
        group of joined nodes, named by its shortest member; the group of node 0 is left out."""
        members = defaultdict(list)
        for node in self.parent:
            members[self.find(node)].append(node)
        total, on = defaultdict(float), defaultdict(list)
        for label, terminals, y, names in self.devices:
            roots = [self.find(n) for n in terminals]
            for root in set(roots):
                share = sum(y[r][c] for r in range(len(roots)) for c in range(len(roots))
                            if roots[r] == root and roots[c] == root)
                total[root] += share
                on[root].append((label, "".join(n for n, r in zip(names, roots) if r == root), share))
        ground = self.find("0")
        out = {}
        for root, nodes in members.items():
            if root == ground:
                continue
            nodes.sort(key=lambda n: (n.count("."), len(n), n))
            out[nodes[0]] = (total[root], nodes, on[root])
        return out


def mos_matrix(v):
    """Terminal matrix (d, g, s, b) of a MOS from its gm, gds, gmb and junctions; gate tunnelling
    is left out, so every node sum is a lower bound."""
    gm, gds, gmb, gjs, gjd = (v[k] for k in ("gm", "gds", "gmb", "gjs", "gjd"))
    gjs, gjd = abs(gjs), abs(gjd)
    return [[gds + gjd, gm, -(gm + gds + gmb), gmb - gjd],
            [0.0, 0.0, 0.0, 0.0],
            [-gds, -gm, gm + gds + gmb + gjs, -gmb - gjs],
            [-gjd, 0.0, -gjs, gjd + gjs]]


def survey(items, values):
    """Node conductances at one operating point. items: flattened elements; values: the printed probes."""
    nodes = Nodes()
    nodes.find("0")

    def get(probe):
        if probe.lower() not in values:
            raise ValueError(f"{probe} is missing from the operating-point print")
        return values[probe.lower()]

    for kind, path, terminals, parameters, where in items:
        short = path
        if kind in MOS:
            v = {p: get(q) for p, q in zip(MOS_PARAMETERS, probes(kind, path, parameters))}
            d, g, s, b = terminals
            if v["sdint"] < 0:
                d, s = s, d
            nodes.matrix(short, [d, g, s, b], mos_matrix(v), ["d", "g", "s", "b"])
        elif kind == "ddnwpsub":
            nodes.conductance(terminals[0], terminals[1], sum(abs(get(q)) for q in probes(kind, path, parameters)), short)
        elif kind == "rppd":
            nodes.conductance(terminals[0], terminals[1], 1.0 / get(probes(kind, path, parameters)[0]), short)
        elif kind == "d":
            nodes.conductance(terminals[0], terminals[1], abs(get(f"@{path}[gd]")), short)
        elif kind == "r":
            value = number(parameters["value"])
            resistance = value if value is not None else get(f"@{path}[resistance]")
            if resistance <= 0:
                raise ValueError(f"{path} has a resistance of {resistance} ohm")
            if 1.0 / resistance > JOIN_SIEMENS:
                nodes.join(*terminals)
                nodes.matrix(short, terminals, [[0.0, 0.0], [0.0, 0.0]], ["1", "2"])
            else:
                nodes.conductance(terminals[0], terminals[1], 1.0 / resistance, short)
        elif kind == "v":
            nodes.join(*terminals)
        elif kind in NO_DC_PATH or kind in "ci":
            nodes.matrix(short, terminals, [[0.0] * len(terminals) for _ in terminals], ["1", "2"][:len(terminals)])
        else:
            raise ValueError(f"{where}: no conductance is known for a {kind} ({path})")
    return nodes.totals()


def spiceinit(rundir):
    """The folder of the start-up file that loads the kit's compiled models."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = Path(rundir).resolve().parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise ValueError(f"no start-up file: set SPICE_USERINIT_DIR or keep {folder}/.spiceinit")
    return str(folder)


def simulate(rundir, states, timeout):
    rundir = Path(rundir)
    deck = rundir / "conductance.sp"
    deck.write_text(probe_deck(rundir, states))
    env = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(rundir))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=env, capture_output=True,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ValueError(f"ngspice did not finish the survey of {rundir} in {timeout} s") from None
    log = rundir / "conductance.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {deck} (see {log})")
    return log


def describe(devices):
    """Conducting devices by their share (pS), then gate-only MOS and the capacitors' count."""
    conducting = sorted((d for d in devices if d[2]), key=lambda d: -abs(d[2]))
    words = [f"{label.rsplit('.', 1)[-1]} {role} {share * 1e12:.3g}" for label, role, share in conducting]
    words += [f"{label.rsplit('.', 1)[-1]} gate" for label, role, share in devices if not share and role == "g"]
    rest = sum(1 for label, role, share in devices if not share and role != "g")
    if rest:
        words.append(f"{rest} without a dc path")
    return ", ".join(words)


def report(items, states, threshold):
    lines = []
    for state, values in states.items():
        nodes = survey(items, values)
        below = sorted((g, name, devices) for name, (g, members, devices) in nodes.items() if g < threshold)
        lines.append(f"state {state}: {len(nodes)} nodes, {len(below)} below {threshold * 1e12:g} pS")
        for g, name, devices in below:
            lines.append(f"  {g * 1e12:10.4g} pS  {name}  ({describe(devices)})")
        least = min(nodes.items(), key=lambda kv: kv[1][0])
        lines.append(f"  least: {least[0]} {least[1][0] * 1e12:.4g} pS")
    return lines


def main(argv):
    p = argparse.ArgumentParser(
        prog="python3 -m vierec.conductance",
        description="DC conductance of every node of a bench's circuit at its operating point, from "
                    "the devices' small-signal conductances (gate tunnelling left out, so each figure "
                    "is a lower bound); prints the nodes below a threshold with the devices on them.")
    p.add_argument("rundir", help="a run folder of signoff: cells.spice and run.sp")
    p.add_argument("--state", action="append", metavar="NAME=COMMANDS",
                   help="an operating point after these control commands (';' between them); "
                        "default: the bench's own state")
    p.add_argument("--threshold", type=float, default=10e-12, help="siemens (default 1e-11)")
    p.add_argument("--log", help="read this operating-point print instead of running the probe deck")
    p.add_argument("--timeout", type=float, default=600.0)
    a = p.parse_args(argv)
    states = []
    for text in a.state or ["op="]:
        name, sep, commands = text.partition("=")
        if not sep or not re.fullmatch(r"\w+", name):
            p.error(f"--state {text!r} is not NAME=COMMANDS")
        states.append((name, commands))
    if len({n for n, _ in states}) != len(states):
        p.error("a state is named twice")
    items = elements(a.rundir)
    log = Path(a.log) if a.log else simulate(a.rundir, states, a.timeout)
    try:
        text = log.read_text(errors="replace")
    except OSError as e:
        raise ValueError(f"cannot read {log}: {e.strerror}") from None
    oplog.check(text)
    found = read_prints(text)
    missing = [n for n, _ in states if n not in found]
    if missing:
        raise ValueError(f"the log holds no state {', '.join(missing)}")
    print("\n".join(report(items, {n: found[n] for n, _ in states}, a.threshold)))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.conductance"))
