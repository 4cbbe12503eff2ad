import pytest

from test_cli import cli
from vierec.oplog import check

NEWTON = "Doing analysis at TEMP = 27.0\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n"
FALLBACK = ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
            "\nNo. of Data Rows : 1\n")


def test_newton_passes():
    check(NEWTON)


@pytest.mark.parametrize("text", [FALLBACK, "Error: The operating point could not be simulated successfully.\n", "", NEWTON.replace("No. of", "no of")])
def test_fallback_or_no_analysis_fails(text):
    with pytest.raises(ValueError):
        check(text)


def test_cli(tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text(NEWTON)
    bad.write_text(FALLBACK)
    assert cli("oplog", good)[0] == 0
    rc, out, err = cli("oplog", bad)
    assert rc != 0 and out == {} and "Newton" in err
    rc, out, err = cli("oplog", tmp_path / "none.log")
    assert rc != 0 and "cannot read" in err
