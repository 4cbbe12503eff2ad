import numpy as np
import pytest

from test_cli import cli, write_raw
from vierec.headroom import least
from vierec.rawfile import Plot

GROUPS = ["lna_input", "pga_cascode"]


def plot(name, columns):
    names = list(columns)
    return Plot("t", name, "real", names, ["voltage"] * len(names), np.column_stack(list(columns.values())))


def runs(op_a=0.12, op_b=0.30, swing_a=(0.2, 0.08, 0.15), swing_b=(0.25, 0.31, 0.9)):
    op = plot("Operating Point", {"v(a)": [0.6], "hr_lna_input__xmpp": [op_a], "hr_lna_input__xmnp": [0.2],
                                   "hr_pga_cascode__xcnn": [op_b]})
    swing = plot("Transient", {"time": [0, 1, 2], "hr_lna_input__xmpp": list(swing_a),
                               "hr_lna_input__xmnp": [0.3, 0.3, 0.3], "hr_pga_cascode__xcnn": list(swing_b)})
    return [op, swing]


def test_least_of_each_group_over_both_runs():
    assert least(runs(), GROUPS, 2) == pytest.approx({"lna_input": 0.08, "pga_cascode": 0.25})
    assert least(runs(op_a=0.05, swing_b=(0.9, 0.31, 0.4)), GROUPS, 2) == \
        pytest.approx({"lna_input": 0.05, "pga_cascode": 0.30})


def test_negative_margin_is_kept():
    assert least(runs(swing_a=(0.1, -0.02, 0.1)), GROUPS, 2)["lna_input"] == pytest.approx(-0.02)


@pytest.mark.parametrize("groups, count", [(GROUPS + ["lna_tail"], 2), (GROUPS, 3), (GROUPS, 1), (["lna_input"], 2)])
def test_rejects_missing_group_run_or_unknown_vector(groups, count):
    with pytest.raises(ValueError):
        least(runs(), groups, count)


def test_rejects_plots_that_differ_or_hold_nan():
    first, second = runs()
    short = plot("Transient", {"time": [0, 1], "hr_lna_input__xmpp": [0.1, 0.1]})
    with pytest.raises(ValueError, match="other devices"):
        least([first, short], GROUPS, 2)
    with pytest.raises(ValueError, match="finite"):
        least(runs(swing_a=(0.1, np.nan, 0.1)), GROUPS, 2)
    bad = plot("Operating Point", {"hr_lna_input": [0.1]})
    with pytest.raises(ValueError, match="hr_GROUP__DEVICE"):
        least([bad], ["lna_input"], 1)


def test_cli(tmp_path):
    op = tmp_path / "op.raw"
    write_raw(op, "Operating Point", ["v(a)", "hr_lna_input__xmpp", "hr_pga_cascode__xcnn"], [[0.6, 0.0712, 0.2]])
    swing = tmp_path / "swing.raw"
    write_raw(swing, "Transient Analysis", ["time", "hr_lna_input__xmpp", "hr_pga_cascode__xcnn"],
              [[0, 0.09, 0.21], [1e-3, 0.08, 0.1534]])
    both = tmp_path / "headroom.raw"
    both.write_bytes(op.read_bytes() + swing.read_bytes())
    rc, out, err = cli("headroom", both, "--groups", *GROUPS, "--runs", 2)
    assert rc == 0 and err == "" and out == {"hr_lna_input_mv": "71.2", "hr_pga_cascode_mv": "153.4"}
    for args in (["--groups", *GROUPS, "--runs", 1], ["--groups", "lna_input", "--runs", 2],
                 ["--groups", "lna_input", "lna_input", "--runs", 2]):
        rc, out, err = cli("headroom", both, *args)
        assert rc != 0 and out == {} and err
    truncated = tmp_path / "cut.raw"
    truncated.write_bytes(both.read_bytes()[:-8])
    for path in (truncated, tmp_path / "none.raw"):
        rc, out, err = cli("headroom", path, "--groups", *GROUPS, "--runs", 2)
        assert rc != 0 and out == {} and "error" in err
