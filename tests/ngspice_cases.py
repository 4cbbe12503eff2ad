import functools
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).parent / "cases"


@functools.lru_cache(maxsize=None)
def raw_dir():
    """Runs the decks in tests/cases once, into a temporary folder, and returns it: rc.cir
    writes rc_bin.raw and rc_ascii.raw; rc_batch.cir in batch mode writes rc_batch.raw, and
    again with SPICE_ASCIIRAWFILE set, rc_batch_ascii.raw."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed: the raw file reader cannot be checked against it"
    out = Path(tempfile.mkdtemp(prefix="vierec-cases-"))
    env = {"PATH": os.environ.get("PATH", ""), "HOME": str(out)}
    runs = [("rc.cir", [], {}), ("rc_batch.cir", ["-r", "rc_batch.raw"], {}),
            ("rc_batch.cir", ["-r", "rc_batch_ascii.raw"], {"SPICE_ASCIIRAWFILE": "1"})]
    for deck, args, extra in runs:
        shutil.copy(CASES / deck, out)
        subprocess.run([exe, "-b", *args, deck], cwd=out, env=env | extra, capture_output=True,
                       timeout=60, check=True)
    return out
