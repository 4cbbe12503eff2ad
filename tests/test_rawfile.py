import numpy as np
import pytest

from ngspice_cases import raw_dir
from vierec import rawfile, spectrum
from vierec.rawfile import RawFileError

FC = 1 / (2 * np.pi * 1e3 * 159.15494e-9)
FILES = ["rc_bin.raw", "rc_ascii.raw"]  # written by cases/rc.cir
NAMES = [("Transient Analysis", ["time", "v(a)", "v(b)"], ["real"]),
         ("AC Analysis", ["frequency", "v(a)", "v(b)"], ["complex"]),
         ("Noise Spectral Density Curves", ["frequency", "inoise_spectrum", "onoise_spectrum"], ["real"]),
         ("Integrated Noise", ["v(onoise_total)", "v(inoise_total)"], ["real"])]


def test_plots_of_binary_file():
    plots = rawfile.read(raw_dir() / "rc_bin.raw")
    assert [(p.plotname, p.names, p.flags) for p in plots] == NAMES
    assert plots[0].title.startswith("vierec test deck")
    assert plots[1].data.dtype == complex and plots[0].data.dtype == float
    assert plots[2].data.shape == (21, 3) and plots[3].data.shape == (1, 2)


@pytest.mark.parametrize("name", FILES)
def test_ac_matches_rc(name):
    ac = rawfile.select(rawfile.read(raw_dir() / name), "ac analysis")
    f, h = ac.scale, ac["V(B)"]
    assert f[0] == 10 and abs(f[-1] / 1e5 - 1) < 1e-12 and np.all(ac["v(a)"] == 1)
    np.testing.assert_allclose(h, 1 / (1 + 1j * f / FC), rtol=1e-6)
    np.testing.assert_allclose(ac.signal("v(a)-v(b)"), ac["v(a)"] - ac["v(b)"])


@pytest.mark.parametrize("name", FILES)
def test_tran_of_sine(name):
    tr = rawfile.read(raw_dir() / name)[0]
    t, vb = tr.scale, tr["v(b)"]
    assert t[0] == 0 and abs(t[-1] - 2e-3) < 1e-15
    tone = spectrum.tone(t, vb, 1e3, 1, 1)
    assert abs(20 * np.log10(tone.amplitude) + 10 * np.log10(2)) < 0.02
    assert abs(np.degrees(tone.phase) + 135) < 0.5
    if tr.has("v(a)"):
        np.testing.assert_allclose(tr["v(a)"], np.sin(2 * np.pi * 1e3 * t), atol=1e-9)
        assert abs(spectrum.gain_db(t, vb, tr["v(a)"], 1e3, 1, 1) + 3.0103) < 0.02


def test_noise_plots():
    plots = rawfile.read(raw_dir() / "rc_bin.raw")
    nz = rawfile.select(plots, needs=["inoise_spectrum"])
    f = nz.scale
    np.testing.assert_allclose(nz["inoise_spectrum"], np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rtol=1e-6)
    np.testing.assert_allclose(nz["onoise_spectrum"], nz["inoise_spectrum"] / np.sqrt(1 + (f / FC) ** 2),
                               rtol=1e-6)


def test_ascii_equals_binary():
    b, a = rawfile.read(raw_dir() / "rc_bin.raw"), rawfile.read(raw_dir() / "rc_ascii.raw")
    for pb, pa in zip(b, a):
        for n in pa.names:
            np.testing.assert_allclose(pa[n], pb[n], rtol=1e-13, atol=0)


def test_batch_file():
    plots = rawfile.read(raw_dir() / "rc_batch.raw")
    assert [p.plotname for p in plots] == [NAMES[i][0] for i in (1, 0, 2, 3)]
    ac, tr, nz = plots[:3]
    assert ac.names == ["frequency", "v(a)", "v(b)", "i(v1)"]
    assert nz.names == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    f = ac.scale
    assert f.dtype == float and len(f) == 9 and f[0] == 10
    np.testing.assert_allclose(ac["v(b)"], 1 / (1 + 1j * f / FC), rtol=1e-6)
    np.testing.assert_allclose(ac["i(v1)"], -ac.signal("v(a)-v(b)") / 1e3, rtol=1e-6)
    np.testing.assert_allclose(tr["v(a)"], np.sin(2 * np.pi * 1e3 * tr.scale), atol=1e-9)
    np.testing.assert_allclose(nz.scale, f)


def test_ascii_and_binary_batch_files_agree():
    assert b"Values:" in (raw_dir() / "rc_batch_ascii.raw").read_bytes()
    new, old = rawfile.read(raw_dir() / "rc_batch_ascii.raw"), rawfile.read(raw_dir() / "rc_batch.raw")
    assert [(p.plotname, p.names) for p in new] == [(p.plotname, p.names) for p in old]
    for pn, po in zip(new, old):
        np.testing.assert_allclose(pn.scale, po.scale, rtol=1e-12)
        np.testing.assert_allclose(pn.data[:, 1:], po.data[:, 1:], rtol=1e-9, atol=1e-20)


def test_select_is_strict():
    plots = rawfile.read(raw_dir() / "rc_bin.raw")
    assert rawfile.select(plots, "2") is plots[2] and rawfile.select(plots, -1) is plots[3]
    for which, needs in [("9", ()), ("Operating Point", ()), (None, ["v(b)"]), (None, ["v(zz)"])]:
        with pytest.raises(RawFileError):
            rawfile.select(plots, which, needs)
    with pytest.raises(RawFileError, match="v\\(c\\)"):
        plots[0].signal("v(c)")
    with pytest.raises(RawFileError):
        plots[0].signal("v(a)-v(b)-v(a)")


def _bad(tmp_path, name, edit):
    data = (raw_dir() / name).read_bytes()
    p = tmp_path / name
    p.write_bytes(edit(data))
    with pytest.raises(RawFileError) as e:
        rawfile.read(p)
    return str(e.value)


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("cut", [-8, -100, 700, 3000, 5, 120])
def test_truncated(tmp_path, name, cut):
    _bad(tmp_path, name, lambda d: d[:cut])


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 112", b"No. Points: 111"),
    (b"No. Points: 112", b"No. Points: 113"),
    (b"No. Points: 21", b"No. Points: 20"),
    (b"No. Points: 1\n", b"No. Points: 2\n"),
    (b"No. Variables: 2", b"No. Variables: 3"),
    (b"No. Variables: 3", b"No. Variables: 2"),
    (b"No. Points: 112", b"No. Pints: 112"),
    (b"No. Points: 112", b"No. Points: 1x2"),
    (b"Flags: complex", b"Flags: complex fast"),
    (b"Flags: real", b"Flags: reel"),
    (b"Variables:\n", b"Variablen:\n"),
    (b"Title:", b"Tidle:"),
    (b"\t1\tv(a)", b"\t7\tv(a)"),
])
def test_corrupted(tmp_path, name, old, new):
    assert old in (raw_dir() / name).read_bytes()
    _bad(tmp_path, name, lambda d: d.replace(old, new, 1))


def test_ascii_garbled_values(tmp_path):
    _bad(tmp_path, "rc_ascii.raw", lambda d: d.replace(b" 5\t", b" 6\t", 1))
    _bad(tmp_path, "rc_ascii.raw", lambda d: d.replace(b"e-0", b"x-0", 1))
    _bad(tmp_path, "rc_ascii.raw", lambda d: d.replace(b"e+01,", b"e+01 ", 1))
