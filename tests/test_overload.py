import subprocess
import sys

import pytest

from vierec.overload import held_up_to, read_values

VALUES = """row,where,value,unit,netlist
spike_gain_under_lfp,tt lfp_mvpp=2.0,50.277,dB,schematic
spike_gain_under_lfp,tt lfp_mvpp=0.0,51.775,dB,schematic
function,tt,51.8,dB,schematic
spike_gain_under_lfp,tt lfp_mvpp=1.0,51.675,dB,schematic
spike_gain_under_lfp,tt lfp_mvpp=4.0,46.383,dB,schematic
spike_gain_under_lfp,ff_hot lfp_mvpp=0.0,49.9,dB,schematic
spike_gain_under_lfp,ff_hot lfp_mvpp=4.0,49.1,dB,schematic
"""


def test_held_up_to_in_any_order():
    runs = read_values(VALUES, "spike_gain_under_lfp", "lfp_mvpp")
    assert sorted(runs) == ["ff_hot", "tt"] and sorted(runs["tt"]) == [0, 1, 2, 4]
    assert runs["tt"][2] == pytest.approx(50.277)
    amplitudes = list(runs["tt"])
    gains = [runs["tt"][v] for v in amplitudes]
    assert held_up_to(amplitudes, gains, 1.0) == 1
    assert held_up_to(amplitudes[::-1], gains[::-1], 1.0) == 1
    assert held_up_to(amplitudes, gains, 2.0) == 2
    assert held_up_to(amplitudes, gains, 0.05) == 0
    assert held_up_to(list(runs["ff_hot"]), list(runs["ff_hot"].values()), 1.0) == 4


def test_a_gain_rise_counts_too():
    assert held_up_to([0, 1, 2], [40, 40.5, 41.5], 1.0) == 1


@pytest.mark.parametrize("amplitudes, gains", [([1, 2], [40, 40]), ([0, 0, 1], [40, 40, 40]), ([], [])])
def test_held_up_to_rejects(amplitudes, gains):
    with pytest.raises(ValueError):
        held_up_to(amplitudes, gains, 1.0)


@pytest.mark.parametrize("line", ["spike_gain_under_lfp,tt,51,dB,schematic",
                                  "spike_gain_under_lfp,tt lfp_mvpp=1.0,fast,dB,schematic",
                                  "spike_gain_under_lfp,tt other=1.0,51,dB,schematic",
                                  "spike_gain_under_lfp,tt lfp_mvpp=2.0,51,dB,schematic"])
def test_garbled_or_repeated_value_fails(line):
    with pytest.raises(ValueError):
        read_values(VALUES + line + "\n", "spike_gain_under_lfp", "lfp_mvpp")


def test_not_a_values_file():
    with pytest.raises(ValueError):
        read_values("overload tt lfp_mvpp=1.0: spike_gain_db=51\n", "spike_gain_under_lfp", "lfp_mvpp")


def test_cli(tmp_path):
    from test_cli import ROOT, cli
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    r = subprocess.run([sys.executable, "-m", "vierec.overload", str(values), "--expect", "4", "--corners", "tt"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stderr == ""
    assert r.stdout.splitlines()[-1] == "tt: largest lfp_mvpp with spike_gain_under_lfp within 1 dB of its value at 0: 1"
    rc, _, err = cli("overload", values, "--expect", 4, "--corners", "tt", "ff_hot")
    assert rc != 0 and "2 of 4 runs at ff_hot" in err
    rc, _, err = cli("overload", values, "--expect", 4, "--corners", "ss_cold")
    assert rc != 0 and "0 of 4" in err
    rc, _, err = cli("overload", tmp_path / "none.csv", "--expect", 4, "--corners", "tt")
    assert rc != 0 and "cannot read" in err
