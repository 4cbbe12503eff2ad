import argparse
from pathlib import Path

from ._cli import run
from .oplog import check
from .results import CORNERS, read_values, rows


def figures(config, out, bench, names, corners=CORNERS):
    """{corner: {"newton": text, name: value or None}} of one `signoff sim` run of a bench, from its
    spec/values.csv (the rows of the configuration that hold the bench's figures) and each
    corner's run.log."""
    row_of = {r["figure"].split(".", 1)[1]: r["name"] for r in rows(config)
              if r.get("figure", "").startswith(bench + ".")}
    missing = [n for n in names if n not in row_of]
    if missing:
        raise ValueError(f"{config} has no row on {', '.join(bench + '.' + n for n in missing)}")
    csv = Path(out) / "spec" / "values.csv"
    values = read_values(csv) if csv.exists() else {}
    found = {}
    for corner in corners:
        log = Path(out) / "spec" / bench / corner / "run.log"
        try:
            check(log.read_text(errors="replace"))
            newton = "yes"
        except OSError:
            newton = "no run"
        except ValueError:
            newton = "no"
        found[corner] = {"newton": newton}
        for n in names:
            got = values.get(row_of[n], {}).get(corner)
            found[corner][n] = got[0][0] if got else None
    return found


def table(runs, names, corners=CORNERS):
    """Lines of a side-by-side table: a column for each corner and run."""
    head = ["figure"] + [f"{c} {label}" for c in corners for label, _ in runs]
    body = [["newton op"] + [found[c]["newton"] for c in corners for _, found in runs]]
    for n in names:
        body.append([n] + ["-" if found[c][n] is None else f"{found[c][n]:.6g}" for c in corners for _, found in runs])
    width = [max(len(r[i]) for r in [head] + body) for i in range(len(head))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(r, width)).rstrip() for r in [head] + body]


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.compare",
                                description="Print the figures of `signoff sim` runs of one bench side by side.")
    p.add_argument("--bench", required=True)
    p.add_argument("--figure", action="append", required=True, help="a figure of the bench, once each")
    p.add_argument("--run", nargs=3, action="append", required=True, metavar=("LABEL", "CONFIG", "OUT"),
                   help="a run: its label, its configuration and its --out folder")
    a = p.parse_args(argv)
    runs = [(label, figures(config, out, a.bench, a.figure)) for label, config, out in a.run]
    print("\n".join(table(runs, a.figure)))
    failed = [f"{label} at {c}" for label, found in runs for c in CORNERS
              if found[c]["newton"] != "yes" or None in found[c].values()]
    if failed:
        raise ValueError(f"no Newton operating point or a missing figure: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.compare"))
