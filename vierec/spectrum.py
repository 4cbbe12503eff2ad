from dataclasses import dataclass

import numpy as np


@dataclass
class Tone:
    amplitude: float     # fundamental, peak, unit of the waveform
    phase: float         # rad, of A cos(2 pi f0 t + phase), t from 0 (whole periods skipped)
    dc: float
    harmonics: np.ndarray  # peak amplitudes of harmonics 1..H (index 0 is the fundamental)
    thd_db: float        # 10 log10(sum A_h^2, h = 2..H / A_1^2)


def _whole(x, name, least):
    if isinstance(x, (float, np.floating)) and float(x).is_integer():
        x = int(x)
    if not isinstance(x, (int, np.integer)) or isinstance(x, bool) or x < least:
        raise ValueError(f"{name} must be a whole number >= {least}, not {x!r}")
    return int(x)


def resample(t, y, f0, skip, periods, points_per_period=256, method="cubic", max_step=1 / 32):
    """Samples of y on the uniform grid t = (skip + k / points_per_period) / f0,
    k = 0 .. periods * points_per_period - 1, interpolated from ngspice's uneven time steps.

    method "cubic": 4-point Lagrange through the surrounding samples, exact for cubics,
    error ~ (2 pi f h)^4 / 43 of a tone at f with step h, against (2 pi f h)^2 / 8 for
    "linear" (-89 dB against -46 dB of a tone at h = T/32). Samples closer than
    T min(1 / (4 points_per_period), max_step / 4) to the previous kept one are dropped
    first, so that the tiny steps ngspice takes at breakpoints do not magnify its solution
    error through the cubic. Harmonics at or above points_per_period / 2 alias.
    Raises unless the record holds the skip + periods whole periods and every step within
    them is at most max_step periods."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    skip = _whole(skip, "skip", 0)
    periods = _whole(periods, "periods", 1)
    ppp = _whole(points_per_period, "points_per_period", 8)
    if np.iscomplexobj(y):
        raise ValueError("waveform is complex: a transient is needed")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 4:
        raise ValueError(f"time and waveform must be 1-D of equal length >= 4 ({t.shape}, {y.shape})")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"bad tone frequency {f0!r}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    period = 1.0 / f0
    t0, t1 = skip * period, (skip + periods) * period
    tol = 1e-6 * period
    if t[0] > t0 + tol or t[-1] < t1 - tol:
        raise ValueError(f"record {t[0]:.6g} .. {t[-1]:.6g} s does not hold {skip} + {periods} "
                         f"periods of {f0:g} Hz ({t0:.6g} .. {t1:.6g} s)")
    lo = max(np.searchsorted(t, t0, "right") - 3, 0)
    hi = min(np.searchsorted(t, t1, "left") + 3, len(t))
    t, y = t[lo:hi], y[lo:hi]
    gap = period * min(1 / (4 * ppp), max_step / 4)
    keep, last = np.zeros(len(t), dtype=bool), -np.inf
    for i, ti in enumerate(t):
        if ti - last >= gap:
            keep[i], last = True, ti
    t, y = t[keep], y[keep]
    inside = (t[1:] > t0) & (t[:-1] < t1)
    step = np.max(np.diff(t)[inside]) if np.any(inside) else np.inf
    if len(t) < 4 or step > max_step * period:
        raise ValueError(f"time step {step:.3g} s is coarser than 1/{1 / max_step:g} of the "
                         f"{f0:g} Hz period: set the transient's maximum step")
    tq = t0 + np.arange(periods * ppp) * (period / ppp)
    if method == "linear":
        return tq, np.interp(tq, t, y)
    if method != "cubic":
        raise ValueError(f"unknown interpolation {method!r}")
    i = np.clip(np.searchsorted(t, tq, "right") - 2, 0, len(t) - 4)[:, None] + np.arange(4)
    x, v = t[i], y[i]
    out = np.zeros(len(tq))
    for j in range(4):
        w = np.ones(len(tq))
        for k in range(4):
            if k != j:
                w *= (tq - x[:, k]) / (x[:, j] - x[:, k])
        out += w * v[:, j]
    return tq, out


def tone(t, y, f0, skip, periods, harmonics=10, points_per_period=256, method="cubic"):
    """Coherent FFT of `periods` whole periods of the tone f0 after `skip` periods from t = 0.
    THD counts harmonics 2..harmonics, fewer where they pass Nyquist."""
    _, ys = resample(t, y, f0, skip, periods, points_per_period, method)
    periods = int(periods)
    n = len(ys)
    spec = np.fft.rfft(ys) / n
    nh = min(_whole(harmonics, "harmonics", 1), (points_per_period - 1) // 2)
    amp = 2 * np.abs(spec[periods * np.arange(1, nh + 1)])
    if amp[0] == 0:
        raise ValueError("no fundamental: the waveform holds no tone at f0")
    with np.errstate(divide="ignore"):
        thd = 10 * np.log10(np.sum(amp[1:] ** 2) / amp[0] ** 2)
    return Tone(float(amp[0]), float(np.angle(spec[periods])), float(spec[0].real), amp, float(thd))


def gain_db(t, sig, ref, f0, skip, periods, **kw):
    """20 log10 of the ratio of the fundamentals of sig and ref."""
    a, b = tone(t, sig, f0, skip, periods, **kw), tone(t, ref, f0, skip, periods, **kw)
    return float(20 * np.log10(a.amplitude / b.amplitude))
