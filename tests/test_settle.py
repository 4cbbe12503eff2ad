import numpy as np
import pytest

from test_cli import cli, write_raw
from vierec.settle import settled_at

TAU = 0.2e-3


@pytest.fixture(scope="module")
def startup_raw(tmp_path_factory):
    t = np.linspace(0, 3e-3, 30001)
    current = 6e-6 * (1 - np.exp(-t / TAU))
    cm = 0.45 - 0.3 * np.exp(-t / (2 * TAU))
    x_out = np.where(t < 1e-3, 0.2, 0.01)
    path = tmp_path_factory.mktemp("settle") / "startup.raw"
    write_raw(path, "Operating Point", ["i(vdd)", "cm", "x_out"], [[-6e-6, 0.45, 0.0]])
    tran = path.with_suffix(".tran")
    write_raw(tran, "Transient Analysis", ["time", "i(vdd)", "cm", "x_out"],
              np.column_stack([t, -current, cm, x_out]))
    path.write_bytes(path.read_bytes() + tran.read_bytes())
    return path


def test_settled_at():
    t = np.arange(6.0)
    assert settled_at(t, [1, 1, 1, 1, 1, 1]) == 0
    assert settled_at(t, [0, 1, 0, 0, 1, 1]) == 4
    with pytest.raises(ValueError):
        settled_at(t, [1, 1, 1, 1, 1, 0])
    with pytest.raises(ValueError):
        settled_at(t[::-1], [1] * 6)


def test_exponentials_and_step(startup_raw):
    rc, out, err = cli("settle", startup_raw, "--near-rel", "supply:i(vdd):0.05", "--near", "cm:cm:0.02",
                       "--within", "x:x_out:0.05", "--name", "t_ms", "--scale", 1e3, "--each")
    assert rc == 0 and err == ""
    assert float(out["t_ms_supply"]) == pytest.approx(TAU * np.log(20) * 1e3, abs=1e-3)
    assert float(out["t_ms_cm"]) == pytest.approx(2 * TAU * np.log(15) * 1e3, abs=1e-3)
    assert float(out["t_ms_x"]) == pytest.approx(1.0, abs=1e-3)
    assert out["t_ms"] == out["t_ms_cm"]
    rc, rev, _ = cli("settle", startup_raw, "--within", "x:x_out:0.05", "--near", "cm:cm:0.02",
                     "--near-rel", "supply:i(vdd):0.05", "--name", "t_ms", "--scale", 1e3)
    assert rc == 0 and rev == {"t_ms": out["t_ms"]}


def test_a_factor_of_two_in_tolerance_moves_the_time(startup_raw):
    _, tight, _ = cli("settle", startup_raw, "--near-rel", "s:i(vdd):0.025", "--name", "t", "--scale", 1e3)
    assert float(tight["t"]) == pytest.approx(TAU * np.log(40) * 1e3, abs=1e-3)


@pytest.mark.parametrize("args", [
    ["--within", "x:x_out:0.005"],
    ["--within", "x:x_out:0.05", "--hold", 2.5e-3],
    ["--within", "x:x_out:0.05", "--until", 0.5e-3],
    ["--within", "x:x_out:0.05", "--until", 5e-3],
    ["--near", "v:v(a):0.01"],
    ["--near", "cm:cm:-0.01"],
    ["--within", "x_out:0.05"],
    [],
])
def test_rejects(startup_raw, args):
    rc, out, err = cli("settle", startup_raw, *args, "--name", "t")
    assert rc != 0 and out == {} and err


def test_needs_operating_point(tmp_path):
    path = tmp_path / "tran.raw"
    t = np.linspace(0, 1, 11)
    write_raw(path, "Transient Analysis", ["time", "cm"], np.column_stack([t, t]))
    rc, out, err = cli("settle", path, "--near", "cm:cm:0.1", "--name", "t")
    assert rc != 0 and out == {} and "single-point" in err
