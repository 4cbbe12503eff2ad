import numpy as np
import pytest

from vierec import figures
from vierec.noise import integrate

F = np.logspace(0, 6, 31)  # 5 points per decade, 1 Hz .. 1 MHz


@pytest.mark.parametrize("f1, f2", [(300, 5000), (5000, 300), (37.3, 4321.0), (1, 1e6)])
def test_white(f1, f2):
    assert integrate(F, np.full(len(F), 4e-9), f1, f2) == pytest.approx(4e-9 * np.sqrt(abs(f2 - f1)), rel=1e-9)


@pytest.mark.parametrize("slope", [1, 2, 0.5])
def test_power_laws(slope):
    d = np.sqrt(1e-12 / F ** slope)      # power density 1e-12 / f^slope V^2/Hz
    for f1, f2 in [(5, 200), (200, 5)]:
        exact = 1e-12 * (np.log(200 / 5) if slope == 1 else (5 ** (1 - slope) - 200 ** (1 - slope)) / (slope - 1))
        assert integrate(F, d, f1, f2) == pytest.approx(np.sqrt(exact), rel=1e-3)


def test_one_pole_coarse_grid():
    fc, d = 1e3, 1 / np.sqrt(1 + (F / 1e3) ** 2)
    exact = np.sqrt(fc * (np.arctan(5000 / fc) - np.arctan(300 / fc)))
    assert integrate(F, d, 300, 5000) == pytest.approx(exact, rel=0.01)


def test_white_plus_flicker_both_orders():
    d = np.sqrt(1e-16 + 1e-13 / F)
    a, b = integrate(F, d, 300, 5000), integrate(F, d, 5000, 300)
    assert a == b
    assert a == pytest.approx(np.sqrt(1e-16 * 4700 + 1e-13 * np.log(5000 / 300)), rel=0.01)


def test_band_edges_on_and_near_grid():
    d = np.sqrt(1 / F)
    assert integrate(F, d, F[0] * (1 - 1e-9), F[-1]) == pytest.approx(np.sqrt(np.log(1e6)), rel=1e-9)


@pytest.mark.parametrize("f, d, f1, f2", [
    (F, np.ones(31), 0.5, 100),
    (F, np.ones(31), 100, 2e6),
    (F, np.ones(31), 300, 300),
    (F, np.where(F > 1e3, -1e-9, 1e-9), 10, 100),
    (F, np.where(F > 1e3, np.nan, 1e-9), 10, 100),
    (F[::-1], np.ones(31), 10, 100),
    (F, np.ones(30), 10, 100),
    (F, np.ones(31), np.nan, 100),
])
def test_rejects(f, d, f1, f2):
    with pytest.raises(ValueError):
        integrate(f, d, f1, f2)


def test_nef_and_dr():
    t = 300.15
    k, q = 1.380649e-23, 1.602176634e-19
    ref = 3e-6 * np.sqrt(2 * 2e-6 / (np.pi * k * t / q * 4 * k * t * 4700))
    assert figures.nef(3e-6, 2e-6, 27.0) == pytest.approx(ref, rel=1e-12)
    assert figures.nef(3e-6, 2e-6, 27.0) == pytest.approx(2.385, abs=1e-3)
    assert figures.nef(3e-6, 2e-6, 0.0) / figures.nef(3e-6, 2e-6, 27.0) == pytest.approx(t / 273.15)
    assert figures.dr_db(2.828427e-6) == pytest.approx(60.0, abs=1e-5)
    assert figures.dr_db(1e-6) > figures.dr_db(2e-6)
    for bad in [lambda: figures.nef(0, 1e-6, 27), lambda: figures.nef(1e-6, -1e-6, 27),
                lambda: figures.nef(1e-6, 1e-6, -300), lambda: figures.dr_db(0.0)]:
        with pytest.raises(ValueError):
            bad()


def _summary(f, gain):
    from vierec.rawfile import Plot
    first, second, other = 1e-8 * np.ones(len(f)), 2e-8 / np.sqrt(f), 3e-8 * np.ones(len(f))
    out = np.sqrt(first ** 2 + second ** 2 + other ** 2)
    vectors = {
        "frequency": f,
        "inoise_spectrum": out / gain,
        "onoise_spectrum": out,
        "onoise_n.xdut.xpga.xmp.nsg13_lv_pmos": first,
        "onoise_n.xdut.xpga.xmp.nsg13_lv_pmos_flicker": first,
        "onoise_n.xdut.xpga.xmp.nsg13_lv_pmos_idid": first / 2,
        "onoise_r.xdut.xpga.xcf.r1": second,
        "onoise_r.xdut.xpga.xcf.r1_thermal": second,
        "onoise_n.xdut.xlna.xmp.nsg13_lv_pmos": other,
    }
    data = np.column_stack(list(vectors.values()))
    return Plot("t", "Noise Spectral Density Curves", "real", list(vectors), ["x"] * len(vectors), data)


def test_share_counts_each_device_once_and_refers_it_to_the_input():
    from vierec.noise import device_totals, share
    f = np.logspace(2, 4, 41)
    gain = 400 * np.ones(len(f))
    plot = _summary(f, gain)
    assert device_totals(plot.names) == ["onoise_n.xdut.xpga.xmp.nsg13_lv_pmos", "onoise_r.xdut.xpga.xcf.r1",
                                         "onoise_n.xdut.xlna.xmp.nsg13_lv_pmos"]
    exact = np.sqrt(1e-16 * 4700 + 4e-16 * np.log(5000 / 300)) / 400
    assert integrate(f, share(plot, r"\.xpga\."), 300, 5000) == pytest.approx(exact, rel=1e-3)
    assert integrate(f, share(plot, r"\.xlna\."), 300, 5000) == pytest.approx(3e-8 * np.sqrt(4700) / 400, rel=1e-6)


def test_share_follows_a_gain_that_changes_with_frequency():
    from vierec.noise import share
    f = np.logspace(2, 4, 41)
    plot = _summary(f, 100 * f / 1e3)
    lna = share(plot, r"\.xlna\.")
    assert lna == pytest.approx(3e-8 / (100 * f / 1e3), rel=1e-9)


def test_share_rejects_no_match_and_bad_gain():
    from vierec.noise import share
    f = np.logspace(2, 4, 41)
    with pytest.raises(ValueError):
        share(_summary(f, 400 * np.ones(len(f))), r"\.xbias\.")
    plot = _summary(f, 400 * np.ones(len(f)))
    plot.data[3, 2] = 0
    with pytest.raises(ValueError):
        share(plot, r"\.xpga\.")
