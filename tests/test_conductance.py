import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vierec import conductance

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "conductance"
ROW = re.compile(r"^\s+(\S+) pS  (\S+)  \((.*)\)$")


def survey(tmp_path, log_text=None, threshold=None, netlist=None):
    """Runs the survey on a copy of the test case; returns (exit code, {node: (pS, devices)}, stderr)."""
    rundir = tmp_path / "run"
    shutil.copytree(CASE, rundir)
    if log_text is not None:
        (rundir / "op.log").write_text(log_text)
    if netlist is not None:
        (rundir / "cells.spice").write_text(netlist)
    args = [sys.executable, "-m", "vierec.conductance", str(rundir), "--log", str(rundir / "op.log")]
    if threshold is not None:
        args += ["--threshold", str(threshold)]
    env = {"PATH": os.environ.get("PATH", ""), "PYTHONPATH": str(ROOT)}
    r = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    rows = {}
    for line in r.stdout.splitlines():
        m = ROW.match(line)
        if m:
            rows[m.group(2)] = (float(m.group(1)), m.group(3).split(", "))
    return r.returncode, rows, r.stderr


def test_known_conductances(tmp_path):
    rc, rows, err = survey(tmp_path)
    assert rc == 0, err
    # gds and the drain junction of one device
    assert rows["a"][0] == pytest.approx(2.5, rel=1e-3)
    assert rows["a"][1] == ["xm1 d 2.5"]
    # two devices in parallel
    assert rows["b"][0] == pytest.approx(7.0, rel=1e-3)
    assert rows["b"][1] == ["xm3 d 4", "xm2 d 3"]
    # c1 and c2 joined by the 55 mOhm series resistor: one node, the sum of both sides
    assert rows["c1"][0] == pytest.approx(2.5, rel=1e-3)
    assert "c2" not in rows
    assert rows["c1"][1] == ["xm5 d 1.5", "xm4 d 1", "2 without a dc path"]
    # a diode-connected device holds its node with gm + gds, not gds alone
    assert rows["xdut.d"][0] == pytest.approx(6.6, rel=1e-3)
    assert rows["xdut.d"][1] == ["xd dg 6.6", "1 without a dc path"]
    # a device whose source and drain are interchanged at the operating point
    assert rows["e"][0] == pytest.approx(3.2, rel=1e-3)
    # driven nodes are not listed
    assert "g" not in rows and "vss" not in rows


def test_threshold_keeps_only_lower_nodes(tmp_path):
    rc, rows, err = survey(tmp_path, threshold=3e-12)
    assert rc == 0, err
    assert set(rows) == {"a", "c1"}


def test_missing_parameter_fails(tmp_path):
    text = (CASE / "op.log").read_text()
    text = "\n".join(s for s in text.splitlines() if s != "@n.xdut.xm2.nsg13_lv_nmos[gds] = 3.0000000000e-12")
    rc, rows, err = survey(tmp_path, log_text=text)
    assert rc != 0 and rows == {}
    assert "xm2" in err and "missing" in err


def test_garbled_value_fails(tmp_path):
    text = (CASE / "op.log").read_text().replace("[gds] = 3.0000000000e-12", "[gds] = 3.0e-1x")
    rc, rows, err = survey(tmp_path, log_text=text)
    assert rc != 0 and "cannot read" in err


def test_transient_operating_point_fails(tmp_path):
    text = (CASE / "op.log").read_text().replace("No. of Data Rows", "Note: Transient op started\nNo. of Data Rows")
    rc, rows, err = survey(tmp_path, log_text=text)
    assert rc != 0 and "Newton" in err


def test_unknown_element_fails(tmp_path):
    netlist = (CASE / "cells.spice").read_text().replace(".ends cell", "e1 a vss b vss 2\n.ends cell")
    rc, rows, err = survey(tmp_path, netlist=netlist)
    assert rc != 0 and "e1" in err


def test_wrong_port_count_fails(tmp_path):
    netlist = (CASE / "cells.spice").read_text().replace("xm1 a g vss vss", "xm1 a g vss")
    rc, rows, err = survey(tmp_path, netlist=netlist)
    assert rc != 0 and "xm1" in err


def test_relative_include_fails(tmp_path):
    rundir = tmp_path / "run"
    shutil.copytree(CASE, rundir)
    deck = (rundir / "run.sp").read_text().replace(".include cells.spice", ".include cells.spice\n.include ../ip/other.spice")
    (rundir / "run.sp").write_text(deck)
    with pytest.raises(ValueError, match="does not follow"):
        conductance.elements(rundir)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        conductance.elements(tmp_path / "none")


def test_probe_deck_replaces_the_control_block():
    deck = conductance.probe_deck(CASE, [("ap", ""), ("lfp", "alter vrange dc=0")])
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert "alter vrange dc=0" in deck
    assert deck.index("echo conductance state ap") < deck.index("alter vrange dc=0")
    assert deck.count("print @n.xdut.xm6.nsg13_lv_nmos[sdint]") == 2
    assert "print @d." not in deck and deck.rstrip().endswith(".end")


def test_numbers():
    assert conductance.number("55m") == pytest.approx(0.055)
    assert conductance.number("10k") == pytest.approx(1e4)
    assert conductance.number("1meg") == pytest.approx(1e6)
    assert conductance.number("{r0*2}") is None
