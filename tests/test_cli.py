import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ngspice_cases import raw_dir

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^[a-z_]+ = -?\d+\.\d+$")


def cli(module, *args):
    env = {"PATH": os.environ.get("PATH", ""), "PYTHONPATH": str(ROOT)}
    r = subprocess.run([sys.executable, "-m", f"vierec.{module}", *map(str, args)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    lines = r.stdout.splitlines()
    assert all(LINE.match(s) for s in lines), r.stdout
    return r.returncode, dict(s.split(" = ") for s in lines), r.stderr


def write_raw(path, plotname, names, data):
    head = [f"Title: synthetic", "Date: today", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(data, "<f8").tobytes())


@pytest.fixture(scope="module")
def tone_raw(tmp_path_factory):
    f0, rng = 100.0, np.random.default_rng(5)
    t = np.append(0, np.cumsum(rng.uniform(0.3, 1.0, 9000) / f0 / 150))
    t = np.append(t[t < 0.3], 0.3)
    w = 2e-3 * np.sin(2 * np.pi * f0 * t)
    out = 100 * w + 5e-3 * np.cos(4 * np.pi * f0 * t) + 2e-3 * np.sin(6 * np.pi * f0 * t)
    data = np.column_stack([t, 0.6 + out / 2, 0.6 - out / 2, 0.5 + w / 2, 0.5 - w / 2])
    path = tmp_path_factory.mktemp("raw") / "tone.raw"
    write_raw(path, "Transient Analysis", ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"], data)
    return path


ARGS = ["--freq", 100, "--skip", 20, "--periods", 10]


def test_tone_thd_and_gain(tone_raw):
    thd = 10 * np.log10((5e-3 ** 2 + 2e-3 ** 2) / 0.2 ** 2)
    rc, out, err = cli("tone", tone_raw, "--plot", "transient analysis", "--signal", "v(outp)-v(outn)",
                       "--name", "thd_lfp_db", *ARGS)
    assert rc == 0 and err == "" and abs(float(out["thd_lfp_db"]) - thd) < 0.01
    rc, out, _ = cli("tone", tone_raw, *ARGS, "--print", "g:gain:v(outp)-v(outn):v(inp)-v(inn)",
                     "--print", "a:amplitude:v(outp)-v(outn)", "--print", "p:phase:v(inp)-v(inn)",
                     "--print", "ginv:gain:v(inp)-v(inn):v(outp)-v(outn)", "--print", "t:thd:v(outp)")
    assert rc == 0 and list(out) == ["g", "a", "p", "ginv", "t"]
    assert abs(float(out["g"]) - 40) < 1e-3 and abs(float(out["ginv"]) + 40) < 1e-3
    assert abs(float(out["a"]) - 0.2) < 1e-6 and abs(float(out["p"]) + 90) < 1e-3
    assert abs(float(out["t"]) - thd) < 0.01


@pytest.mark.parametrize("args", [
    ["--signal", "v(outp)-v(nope)", "--name", "x"],
    ["--signal", "v(outp)", "--name", "x", "--plot", "AC Analysis"],
    ["--signal", "v(outp)", "--name", "x", "--plot", "3"],
    ["--signal", "v(outp)", "--name", "x", "--what", "gain"],
    ["--signal", "v(outp)", "--name", "x", "--ref", "v(inp)"],
    ["--print", "x:bogus:v(outp)"],
    ["--print", "x:thd"],
    ["--print", "9x:thd:v(outp)"],
    [],
])
def test_tone_rejects(tone_raw, args):
    rc, out, err = cli("tone", tone_raw, *ARGS, *args)
    assert rc != 0 and out == {} and err


def test_tone_record_too_short(tone_raw):
    rc, out, err = cli("tone", tone_raw, "--freq", 100, "--skip", 20, "--periods", 11,
                       "--print", "t:thd:v(outp)")
    assert rc != 0 and out == {} and "does not hold" in err


def test_tone_prints_what_it_can(tone_raw):
    rc, out, err = cli("tone", tone_raw, *ARGS, "--print", "a:amplitude:v(inp)", "--print", "z:gain:v(inp):v(inp)-v(inp)")
    assert rc == 1 and list(out) == ["a"] and "z:" in err


def test_tone_on_ngspice_file():
    rc, out, _ = cli("tone", raw_dir() / "rc_bin.raw", "--freq", 1000, "--skip", 1, "--periods", 1,
                     "--print", "g:gain:v(b):v(a)", "--print", "d:gain:v(a)-v(b):v(a)")
    assert rc == 0 and abs(float(out["g"]) + 3.0103) < 0.02 and abs(float(out["d"]) + 3.0103) < 0.02


def test_missing_and_corrupt_raw(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes((raw_dir() / "rc_bin.raw").read_bytes()[:1000])
    for path in [tmp_path / "none.raw", bad]:
        rc, out, err = cli("tone", path, *ARGS, "--print", "t:thd:v(b)")
        assert rc != 0 and out == {} and "error" in err
        rc, out, err = cli("noise", path, "--vector", "inoise_spectrum", "--band", 300, 5000, "--name", "n")
        assert rc != 0 and out == {} and "error" in err


def test_noise_cli():
    vn = np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    rc, out, err = cli("noise", raw_dir() / "rc_bin.raw", "--vector", "inoise_spectrum", "--band", 300, 5000,
                       "--name", "in_ap_uvrms", "--scale", 1e6, "--nef", "nef", "--current-a", 2e-6,
                       "--temp-c", 27, "--dr", "dr_db")
    assert rc == 0 and err == "" and list(out) == ["in_ap_uvrms", "nef", "dr_db"]
    assert float(out["in_ap_uvrms"]) == pytest.approx(vn * np.sqrt(4700) * 1e6, rel=1e-6)
    assert float(out["dr_db"]) == pytest.approx(20 * np.log10(4e-3 / np.sqrt(2) / (vn * np.sqrt(4700))), abs=1e-5)
    rc, rev, _ = cli("noise", raw_dir() / "rc_batch.raw", "--vector", "inoise_spectrum", "--band", 5000, 300,
                     "--name", "in_ap_uvrms", "--scale", 1e6)
    assert rc == 0 and rev["in_ap_uvrms"] == out["in_ap_uvrms"]


@pytest.mark.parametrize("args", [
    ["--vector", "inoise_spectrum", "--band", 300, 5000],
    ["--vector", "inoise_spectrum", "--band", 300, 5000, "--nef", "n"],
    ["--vector", "inoise", "--band", 300, 5000, "--name", "n"],
    ["--vector", "inoise_spectrum", "--band", 1, 5000, "--name", "n"],
    ["--vector", "inoise_spectrum", "--band", 300, 300, "--name", "n"],
    ["--vector", "v(b)", "--band", 300, 5000, "--name", "n"],
])
def test_noise_cli_rejects(args):
    rc, out, err = cli("noise", raw_dir() / "rc_bin.raw", *args)
    assert rc != 0 and out == {} and err


def test_noise_cli_current_from_operating_point(tmp_path):
    f = np.logspace(2, 4, 41)
    density = np.full_like(f, 20e-9)
    noise = tmp_path / "noise.raw"
    write_raw(noise, "Noise Spectral Density Curves", ["frequency", "inoise_spectrum"], np.column_stack([f, density]))
    op = tmp_path / "op.raw"
    write_raw(op, "Operating Point", ["v(a)", "i(vlna)"], [[1.2, -4.4e-6]])
    both = tmp_path / "both.raw"
    both.write_bytes(op.read_bytes() + noise.read_bytes())
    common = ["--vector", "inoise_spectrum", "--band", 300, 5000, "--nef", "nef", "--temp-c", 27]
    rc, given, _ = cli("noise", both, *common, "--current-a", 4.4e-6)
    rc2, taken, err = cli("noise", both, *common, "--current-from", "i(vlna)")
    assert rc == rc2 == 0 and err == "" and taken == given
    # 20 nV/rtHz over 300 Hz-5 kHz, 4.4 uA, 27 C: NEF 1.6166 by hand; a bandwidth of 5 kHz gives 1.5673
    assert float(taken["nef"]) == pytest.approx(1.61659, rel=1e-4)
    rc, reversed_band, _ = cli("noise", both, *common[:2], "--band", 5000, 300, *common[5:], "--current-a", 4.4e-6)
    assert rc == 0 and reversed_band == given
    rc, doubled, _ = cli("noise", both, *common, "--current-a", 8.8e-6)
    assert float(doubled["nef"]) == pytest.approx(float(taken["nef"]) * np.sqrt(2), rel=1e-5)
    for bad in (["--current-from", "i(vdd)"], ["--current-from", "i(vlna)", "--current-a", 4.4e-6]):
        rc, out, err = cli("noise", both, *common, *bad)
        assert rc != 0 and out == {} and err
    rc, out, err = cli("noise", noise, *common, "--current-from", "i(vlna)")
    assert rc != 0 and out == {} and "single-point" in err
