import json

import pytest

from vierec.results import read_status, read_values, rows, table, worst

VALUES = """row,where,value,unit,netlist
gain,tt,51.7,dB,schematic
gain,ff_hot,49.9,dB,schematic
pm,tt range_ap=0,72.9,deg,schematic
pm,tt range_ap=1,77.3,deg,schematic
cmrr,tt sample 2,79.0,dB,schematic
cmrr,tt sample 1,29.9,dB,schematic
"""


@pytest.mark.parametrize("values", [[51.7, 52.9, 51.2], [51.2, 52.9, 51.7][::-1]])
def test_worst_two_sided_in_either_order(values):
    assert worst(values, 51, 53) == 52.9
    assert worst([52.1, 51.05], 51, 53) == 51.05


def test_worst_one_sided_and_none():
    assert worst([3.0, 1.0, 2.0], high=5) == 3.0
    assert worst([2.0, 3.0, 1.0][::-1], high=5) == 3.0
    assert worst([72.9, 77.3], low=55) == 72.9
    assert worst([77.3, 72.9], low=55) == 72.9
    assert worst([1.0, 4.0]) == 4.0
    with pytest.raises(ValueError):
        worst([], 1, 2)


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    v = read_values(path)
    assert v["pm"]["tt"] == [(72.9, "schematic"), (77.3, "schematic")] and sorted(v["gain"]) == ["ff_hot", "tt"]
    for bad in [VALUES + "gain,ss_cold,fast,dB,schematic\n", VALUES + "gain,,51,dB,schematic\n", "a,b\n1,2\n"]:
        path.write_text(bad)
        with pytest.raises(ValueError):
            read_values(path)
    with pytest.raises(ValueError, match="cannot read"):
        read_values(tmp_path / "none.csv")


def test_status_and_stretch_notes(tmp_path):
    report = {"checks": {"spec": {"items": [{"name": "gain", "status": "fail", "pending": "ff_hot low"},
                                            {"name": "pm", "status": "pass"}],
                                  "notes": ["power: tt only", "stretch row nef, missed on the schematic: 15 at tt",
                                            "stretch row area, not measured: no layout"]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    assert read_status(path) == {"gain": ("fail", "ff_hot low"), "pm": ("pass", ""), "nef": ("fail", ""),
                                 "area": ("not measured", "")}
    report["checks"]["spec"]["notes"].append("stretch row odd; no comma")
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="cannot read the note"):
        read_status(path)
    path.write_text("{}")
    with pytest.raises(ValueError, match="no spec items"):
        read_status(path)


def test_table(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nmin = 51.0\nmax = 53.0\nunit = "dB"\n')
    (tmp_path / "c.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "cmrr"\nmin = 55.0\n'
                                     '[[spec]]\nname = "pm"\nmin = 55.0\n')
    spec = rows("c.toml", tmp_path)
    assert [r["name"] for r in spec] == ["gain", "cmrr", "pm"]
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = table(spec, read_values(path), {"gain": ("fail", "ff_hot low"), "cmrr": ("fail", ""), "pm": ("pass", "")})
    lines = text.splitlines()
    assert lines[2] == "| gain | 51 to 53 | dB | 51.7 |  | 49.9 | schematic | missed, pending |"
    assert lines[3] == "| cmrr | >= 55 |  | 29.9 (2) |  |  | schematic | missed |"
    assert lines[4] == "| pm | >= 55 |  | 72.9 (2) |  |  | schematic | met |"
