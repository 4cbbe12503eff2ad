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
