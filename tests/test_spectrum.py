import numpy as np
import pytest

from vierec import spectrum

F0 = 100.0
A = {1: 4e-3, 2: 4e-6, 3: 2e-6, 5: 1e-6}          # peak amplitudes of harmonics
THD = 10 * np.log10((4e-6 ** 2 + 2e-6 ** 2 + 1e-6 ** 2) / 4e-3 ** 2)   # -58.87 dB


def ngspice_like_time(t_end, hmax, seed=1):
    """Steps of 0.3 .. 1 hmax, with bursts of tiny steps as after breakpoints and a
    repeated time point, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = hmax * rng.uniform(0.3, 1.0, int(2 * t_end / hmax))
    burst = rng.choice(len(steps), 40, replace=False)
    steps[burst] = hmax * 10.0 ** rng.uniform(-9, -3, 40)
    steps[burst[0]] = 0.0
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def wave(t, scale=1.0):
    return scale * (0.3 + sum(a * np.cos(2 * np.pi * h * F0 * t + 0.2 * h + 0.4) for h, a in A.items()))


def test_thd_on_uneven_grid():
    t = ngspice_like_time(30 / F0, 1 / F0 / 100)
    tone = spectrum.tone(t, wave(t), F0, 20, 10)
    assert abs(tone.thd_db - THD) < 0.1
    assert abs(tone.amplitude / A[1] - 1) < 1e-5 and abs(tone.phase - 0.6) < 1e-4
    assert abs(tone.dc - 0.3) < 1e-6
    np.testing.assert_allclose(tone.harmonics[[1, 2, 4]], [A[2], A[3], A[5]], rtol=0.01)
    assert len(tone.harmonics) == 10 and tone.harmonics[3] < 1e-8


def test_harmonics_limited_by_nyquist():
    t = ngspice_like_time(3 / F0, 1 / F0 / 100)
    tone = spectrum.tone(t, wave(t), F0, 1, 2, harmonics=10, points_per_period=10)
    assert len(tone.harmonics) == 4
    assert abs(tone.thd_db - 10 * np.log10((4e-6 ** 2 + 2e-6 ** 2) / 4e-3 ** 2)) < 0.1


def test_gain_of_twice_the_tone_both_orders():
    t = ngspice_like_time(4 / F0, 1 / F0 / 80, seed=2)
    assert abs(spectrum.gain_db(t, wave(t, 2.0), wave(t), F0, 1, 3) - 6.0206) < 0.01
    assert abs(spectrum.gain_db(t, wave(t), wave(t, 2.0), F0, 1, 3) + 6.0206) < 0.01


def test_linear_interpolation_is_worse_but_close():
    t = ngspice_like_time(3 / F0, 1 / F0 / 200, seed=3)
    lin = spectrum.tone(t, wave(t), F0, 1, 2, method="linear")
    assert abs(lin.amplitude / A[1] - 1) < 1e-3


@pytest.mark.parametrize("skip, periods", [(20, 10), (25, 6), (0, 31)])
def test_record_too_short(skip, periods):
    t = ngspice_like_time(30 / F0 - 1e-4 / F0, 1 / F0 / 100)
    with pytest.raises(ValueError, match="does not hold"):
        spectrum.tone(t, wave(t), F0, skip, periods)


def test_bad_inputs():
    t = ngspice_like_time(3 / F0, 1 / F0 / 100)
    y = wave(t)
    for kw in [dict(skip=0.5), dict(skip=-1), dict(periods=0), dict(f0=0.0), dict(f0=np.nan),
               dict(points_per_period=4), dict(method="spline")]:
        args = dict(t=t, y=y, f0=F0, skip=1, periods=2) | kw
        with pytest.raises(ValueError):
            spectrum.tone(**args)
    with pytest.raises(ValueError, match="coarser"):
        tc = np.linspace(0, 3 / F0, 61)
        spectrum.tone(tc, wave(tc), F0, 1, 2)
    with pytest.raises(ValueError, match="monotonic"):
        spectrum.tone(t[::-1], y, F0, 1, 2)
    with pytest.raises(ValueError, match="nan"):
        spectrum.tone(t, np.where(t > 2 / F0, np.nan, y), F0, 1, 2)
    with pytest.raises(ValueError, match="no fundamental"):
        spectrum.tone(t, 0 * y, F0, 1, 2)
