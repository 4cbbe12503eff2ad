import pytest

from vierec.overload import held_up_to, read_runs

LOG = """overload tt lfp_mvpp=2.0: swing_p_mvpp=398.44, spike_gain_db=50.277
overload tt lfp_mvpp=0.0: swing_p_mvpp=77.591, spike_gain_db=51.775
overload tt lfp_mvpp=1.0: swing_p_mvpp=268.8, spike_gain_db=51.675
overload tt lfp_mvpp=4.0: swing_p_mvpp=526.36, spike_gain_db=46.383
Not a sign-off. Schematic of bias; runs in build/x
"""


def test_held_up_to_in_any_order():
    runs = read_runs(LOG, "overload", "lfp_mvpp")
    assert sorted(runs) == [0, 1, 2, 4] and runs[2]["spike_gain_db"] == pytest.approx(50.277)
    amplitudes = list(runs)
    gains = [runs[v]["spike_gain_db"] for v in amplitudes]
    assert held_up_to(amplitudes, gains, 1.0) == 1
    assert held_up_to(amplitudes[::-1], gains[::-1], 1.0) == 1
    assert held_up_to(amplitudes, gains, 2.0) == 2
    assert held_up_to(amplitudes, gains, 0.05) == 0


def test_a_gain_rise_counts_too():
    assert held_up_to([0, 1, 2], [40, 40.5, 41.5], 1.0) == 1


@pytest.mark.parametrize("amplitudes, gains", [([1, 2], [40, 40]), ([0, 0, 1], [40, 40, 40]), ([], [])])
def test_held_up_to_rejects(amplitudes, gains):
    with pytest.raises(ValueError):
        held_up_to(amplitudes, gains, 1.0)


@pytest.mark.parametrize("line", ["overload tt lfp_mvpp=1.0 spike_gain_db=51", "overload tt lfp_mvpp=1.0: spike_gain_db=fast",
                                  "overload tt other=1.0: spike_gain_db=51"])
def test_garbled_run_line_fails(line):
    with pytest.raises(ValueError):
        read_runs(line + "\n", "overload", "lfp_mvpp")


def test_cli(tmp_path):
    from test_cli import cli
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    rc, _, err = cli("overload", log, "--expect", 5)
    assert rc != 0 and "4 of 5" in err
    rc, _, err = cli("overload", tmp_path / "none.log", "--expect", 4)
    assert rc != 0 and "cannot read" in err
    log.write_text(LOG.replace(", spike_gain_db=46.383", ""))
    rc, _, err = cli("overload", log, "--expect", 4)
    assert rc != 0 and "no spike_gain_db" in err
