import argparse
import csv
import json
import tomllib
from pathlib import Path

from ._cli import run

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(config, root=Path(".")):
    """[[spec]] rows of a signoff configuration and of every file it includes, in order."""
    with open(root / config, "rb") as f:
        data = tomllib.load(f)
    found = rows(data["include"], root) if "include" in data else []
    return found + data.get("spec", [])


def worst(values, low=None, high=None):
    """The value with the least margin to the limits; with no limit, the largest."""
    if not values:
        raise ValueError("no values")
    if low is None and high is None:
        return max(values)

    def margin(v):
        return min(v - low if low is not None else float("inf"), high - v if high is not None else float("inf"))
    return min(values, key=margin)


def read_values(path):
    """{row: {corner: [(value, netlist), ...]}} from signoff's spec/values.csv; the corner is the
    first word of `where` (a sweep or a sample adds more words)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e.strerror}") from None
    table = list(csv.DictReader(text.splitlines()))
    if not table or not {"row", "where", "value", "netlist"} <= set(table[0]):
        raise ValueError(f"{path} is not a values.csv with row, where, value and netlist columns")
    out = {}
    for r in table:
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: value {r['value']!r} of {r['row']} at {r['where']!r}") from None
        if not r["where"]:
            raise ValueError(f"{path}: {r['row']} has no corner")
        out.setdefault(r["row"], {}).setdefault(r["where"].split()[0], []).append((value, r["netlist"]))
    return out


def read_status(path):
    """{row: (status, pending reason or '')} of the spec check in signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        found = {i["name"]: (i["status"], i.get("pending", "")) for i in spec["items"]}
        notes = spec.get("notes", [])
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e.strerror}") from None
    except (KeyError, TypeError, json.JSONDecodeError) as e:
        raise ValueError(f"{path} holds no spec items ({e})") from None
    for note in notes:
        if note.startswith("stretch row "):
            name, sep, rest = note[len("stretch row "):].partition(", ")
            words = [w for w in ("met", "missed", "not measured") if rest.startswith(w)]
            if not sep or not words:
                raise ValueError(f"{path}: cannot read the note {note!r}")
            found[name] = ({"met": "pass", "missed": "fail"}.get(words[0], words[0]), "")
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "reported"


def table(spec_rows, values, status, corners=CORNERS):
    head = ["row", "limit", "unit", *corners, "netlist", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in spec_rows:
        name = row["name"]
        cells, netlists = [], set()
        for corner in corners:
            at = values.get(name, {}).get(corner, [])
            if at:
                v = worst([v for v, _ in at], row.get("min"), row.get("max"))
                netlists |= {n for _, n in at}
                cells.append(f"{v:.4g}" + (f" ({len(at)})" if len(at) > 1 else ""))
            else:
                cells.append("")
        state, pending = status.get(name, ("not run", ""))
        word = {"pass": "met", "fail": "missed"}.get(state, state)
        if row.get("stretch"):
            word += ", stretch"
        elif pending:
            word += ", pending"
        lines.append("| " + " | ".join([name, limit_text(row), row.get("unit", ""), *cells,
                                         "/".join(sorted(netlists)), word]) + " |")
    return "\n".join(lines)


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.results",
                                description="Markdown table of every row: limit, the least-margin figure at each "
                                            "corner (samples or sweep points in brackets), netlist and status.")
    p.add_argument("config")
    p.add_argument("--values", required=True, help="spec/values.csv of the run")
    p.add_argument("--report", required=True, help="report.json of the same run")
    a = p.parse_args(argv)
    print(table(rows(a.config), read_values(a.values), read_status(a.report)))
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.results"))
