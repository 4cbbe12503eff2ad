import pytest

from vierec.compare import figures, table
from vierec.results import CORNERS

CONFIG = """[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 51.0
[[spec]]
name = "drop"
figure = "ac.dx_mv"
max = 50.0
[[spec]]
name = "noise"
figure = "noise.in_uvrms"
max = 5.0
"""
NEWTON = "Doing analysis at TEMP = 27.0\n\nNo. of Data Rows : 1\n"
FALLBACK = "Note: Transient op started\nNote: Transient op finished successfully\n\nNo. of Data Rows : 1\n"


def sim(root, values, logs):
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for corner, text in logs.items():
        (root / "spec" / "ac" / corner).mkdir(parents=True)
        (root / "spec" / "ac" / corner / "run.log").write_text(text)
    return root


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text(CONFIG)
    return path


def test_side_by_side(tmp_path, config):
    a = sim(tmp_path / "a", "gain,tt,52.0,dB,schematic\ngain,ss_cold,51.5,dB,schematic\ngain,ff_hot,51.2,dB,schematic\n"
            "drop,tt,2.0,mV,schematic\ndrop,ss_cold,3.0,mV,schematic\ndrop,ff_hot,19.0,mV,schematic\n",
            dict.fromkeys(CORNERS, NEWTON))
    b = sim(tmp_path / "b", "gain,ff_hot,51.3,dB,schematic\ngain,tt,52.1,dB,schematic\ndrop,ff_hot,18.0,mV,schematic\n"
            "drop,tt,2.5,mV,schematic\n", {"tt": NEWTON, "ss_cold": FALLBACK})
    runs = [("one", figures(config, a, "ac", ["gain_db", "dx_mv"])), ("two", figures(config, b, "ac", ["gain_db", "dx_mv"]))]
    assert runs[0][1]["ff_hot"] == {"newton": "yes", "gain_db": 51.2, "dx_mv": 19.0}
    assert runs[1][1]["ss_cold"] == {"newton": "no", "gain_db": None, "dx_mv": None}
    assert runs[1][1]["ff_hot"]["newton"] == "no run" and runs[1][1]["ff_hot"]["gain_db"] == 51.3
    lines = table(runs, ["gain_db", "dx_mv"])
    assert lines[0].split() == ["figure", "tt", "one", "tt", "two", "ss_cold", "one", "ss_cold", "two",
                                "ff_hot", "one", "ff_hot", "two"]
    assert lines[1].split() == ["newton", "op", "yes", "yes", "yes", "no", "yes", "no", "run"]
    assert lines[2].split() == ["gain_db", "52", "52.1", "51.5", "-", "51.2", "51.3"]
    assert lines[3].split() == ["dx_mv", "2", "2.5", "3", "-", "19", "18"]


def test_missing_row_or_garbled_values_fail(tmp_path, config):
    a = sim(tmp_path / "a", "gain,tt,52.0,dB,schematic\n", dict.fromkeys(CORNERS, NEWTON))
    with pytest.raises(ValueError, match="ac.in_uvrms"):
        figures(config, a, "ac", ["gain_db", "in_uvrms"])
    (a / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n")
    with pytest.raises(ValueError):
        figures(config, a, "ac", ["gain_db"])


def test_cli_fails_on_a_run_without_newton(tmp_path, config):
    import os
    import subprocess
    import sys
    from pathlib import Path
    good = sim(tmp_path / "a", "".join(f"gain,{c},52,dB,schematic\n" for c in CORNERS), dict.fromkeys(CORNERS, NEWTON))
    bad = sim(tmp_path / "b", "".join(f"gain,{c},52,dB,schematic\n" for c in CORNERS),
              dict(dict.fromkeys(CORNERS, NEWTON), ff_hot=FALLBACK))
    root = Path(__file__).resolve().parents[1]

    def cli(*runs):
        args = [sys.executable, "-m", "vierec.compare", "--bench", "ac", "--figure", "gain_db"]
        for label, out in runs:
            args += ["--run", label, str(config), str(out)]
        return subprocess.run(args, cwd=root, env={"PATH": os.environ.get("PATH", ""), "PYTHONPATH": str(root)},
                              capture_output=True, text=True, timeout=60)
    r = cli(("one", good), ("two", good))
    assert r.returncode == 0 and r.stdout.splitlines()[2].split() == ["gain_db"] + ["52"] * 6
    r = cli(("one", good), ("two", bad))
    assert r.returncode != 0 and "two at ff_hot" in r.stderr and "newton op" in r.stdout
