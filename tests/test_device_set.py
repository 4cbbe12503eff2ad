import ast
import re
from pathlib import Path

import pytest

from vierec.reverse import logical_lines

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "device_set"
NETLISTS = sorted((ROOT / "ip").glob("*.spice"))
LAYOUT = [("lna_core", ROOT / "layout" / "lna_core.py")]
PENDING = ROOT / "signoff" / "pending"

THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
THIN_PCELLS = {"nmos", "pmos"}
THICK_PCELLS = {"nmosHV", "pmosHV"}
KIT_MOS = re.compile(r"sg13_\w*mos\w*|nmoscl_\w+", re.I)
NAMED = re.compile(r"\b([a-z_][a-z0-9_]*)\.(x[a-z0-9_]*)\b")


def netlist_mos(paths):
    """{(cell, instance): model} of every MOS in the netlists: the kit's MOS subcircuits and any
    primitive M element."""
    found = {}
    for path in paths:
        cell = None
        for _, line in logical_lines(Path(path).read_text()):
            words = [w for w in line.split(";")[0].split() if "=" not in w]
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                cell = words[1]
            elif head.startswith(".ends"):
                cell = None
            elif head.startswith("x") and KIT_MOS.fullmatch(words[-1]):
                found[(cell, words[0])] = words[-1]
            elif head.startswith("m"):
                found[(cell, words[0])] = words[5] if len(words) > 5 else "?"
    return found


def layout_pcells(cell, path):
    """{(cell, instance): PCell} from the MOS device table of a layout script."""
    for node in ast.parse(Path(path).read_text()).body:
        if isinstance(node, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "MOS" for t in node.targets):
            return {(cell, name): row[0] for name, row in ast.literal_eval(node.value).items()}
    raise ValueError(f"{path} has no MOS table")


def named_instances(pending):
    """(cell, instance) pairs that the device_set item of a pending list names, or None when the
    list has no such item."""
    for line in Path(pending).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key == "device_set":
            return set(NAMED.findall(reason))
    return None


def check(netlists, layouts, pending):
    """Every way the netlists and layout tables depart from the specification's sg13_lv MOS
    other than the instances that the device_set item names, and every name of that item that
    is not a thick-oxide device."""
    mos = netlist_mos(netlists)
    pcells = {k: v for cell, path in layouts for k, v in layout_pcells(cell, path).items()}
    named = named_instances(pending)
    problems = []
    if named is None:
        named = set()
        if any(m in THICK for m in mos.values()) or any(p in THICK_PCELLS for p in pcells.values()):
            problems.append("thick-oxide devices are used and the pending list has no device_set item")
    for (cell, name), model in sorted(mos.items(), key=str):
        if model not in THIN and (cell, name) not in named:
            problems.append(f"{cell}.{name} is {model}")
    for (cell, name), pcell in sorted(pcells.items()):
        if pcell not in THIN_PCELLS and (cell, name) not in named:
            problems.append(f"{cell}.{name} is drawn as {pcell}")
    for cell, name in sorted(named):
        if (cell, name) not in mos:
            problems.append(f"device_set names {cell}.{name}, which is no MOS of the netlists")
        elif mos[(cell, name)] not in THICK:
            problems.append(f"device_set names {cell}.{name}, which is {mos[(cell, name)]}, not thick-oxide")
        if (cell, name) in pcells and pcells[(cell, name)] not in THICK_PCELLS:
            problems.append(f"device_set names {cell}.{name}, which is drawn as {pcells[(cell, name)]}")
    return problems


def test_project_departs_only_where_pending_says():
    assert NETLISTS and check(NETLISTS, LAYOUT, PENDING) == []
    assert named_instances(PENDING) == {("lna_core", n) for n in ["xmpp", "xmpn", "xfp", "xfn", "xfg"]}


def test_extra_thick_device_in_a_netlist_is_caught():
    assert check([CASES / "extra_hv.spice"], [], PENDING) == ["lna_core.xfq is sg13_hv_nmos"]


def test_missing_item_is_caught():
    problems = check(NETLISTS, LAYOUT, CASES / "pending_without_item")
    assert problems[0] == "thick-oxide devices are used and the pending list has no device_set item"
    assert {"lna_core.xmpp is sg13_hv_pmos", "lna_core.xfg is sg13_hv_nmos",
            "lna_core.xmpn is drawn as pmosHV"} <= set(problems)


def test_extra_thick_pcell_in_the_layout_table_is_caught():
    assert check(NETLISTS, [("lna_core", CASES / "lna_core_layout.py")], PENDING) == ["lna_core.xnfg is drawn as nmosHV"]


@pytest.mark.parametrize("case, problems", [
    ("pending_thin_instance", ["device_set names lna_core.xnt, which is sg13_lv_nmos, not thick-oxide",
                               "device_set names lna_core.xnt, which is drawn as nmos"]),
    ("pending_absent_instance", ["device_set names lna_core.xfh, which is no MOS of the netlists"]),
])
def test_item_naming_a_wrong_instance_is_caught(case, problems):
    assert check(NETLISTS, LAYOUT, CASES / case) == problems


def test_layout_without_table_fails(tmp_path):
    script = tmp_path / "core.py"
    script.write_text("DEVICES = {}\n")
    with pytest.raises(ValueError, match="no MOS table"):
        check(NETLISTS, [("lna_core", script)], PENDING)
