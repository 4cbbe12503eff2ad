import argparse
import re
from pathlib import Path

from ._cli import run

# ngspice falls back to a transient operating point when Newton, gmin and source stepping all
# fail; the circuit is then left wherever a short transient ended, so no figure may rest on it
FALLBACK = re.compile(r"transient op (started|finished|failed)|operating point could not be simulated", re.I)
ANALYSIS = re.compile(r"^No\. of Data Rows", re.M)


def check(text):
    """Raises ValueError unless the log shows an analysis and no transient-op fallback."""
    hits = sorted({m.group(0) for m in FALLBACK.finditer(text)})
    if hits:
        raise ValueError(f"the operating point is not a Newton solution ({'; '.join(hits)})")
    if not ANALYSIS.search(text):
        raise ValueError("the log shows no finished analysis")


def main(argv):
    p = argparse.ArgumentParser(prog="python3 -m vierec.oplog",
                                description="Fail unless an ngspice log found its operating point by Newton.")
    p.add_argument("log")
    a = p.parse_args(argv)
    try:
        text = Path(a.log).read_text(errors="replace")
    except OSError as e:
        raise ValueError(f"cannot read {a.log}: {e.strerror}") from None
    check(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(run(main, "vierec.oplog"))
