import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19
AP_BAND_HZ = (300.0, 5000.0)
LFP_BAND_HZ = (5.0, 200.0)
FULL_SCALE_VRMS = 8e-3 / 2 / np.sqrt(2)  # 8 mVpp differential sine: 2.828 mVrms


def kelvin(temp_c):
    t = float(temp_c) + 273.15
    if not t > 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return t


def nef(vni_vrms, current_a, temp_c, bw_hz=AP_BAND_HZ[1] - AP_BAND_HZ[0]):
    """Noise efficiency factor: Vni sqrt(2 I / (pi UT 4 k T BW)), UT = k T / q."""
    if not (vni_vrms > 0 and current_a > 0 and bw_hz > 0):
        raise ValueError(f"NEF needs positive noise, current and bandwidth ({vni_vrms}, {current_a}, {bw_hz})")
    t = kelvin(temp_c)
    ut = K_B * t / Q_E
    return float(vni_vrms * np.sqrt(2 * current_a / (np.pi * ut * 4 * K_B * t * bw_hz)))


def dr_db(vni_vrms, full_scale_vrms=FULL_SCALE_VRMS):
    """Dynamic range: 20 log10(full scale / Vni), both in Vrms."""
    if not vni_vrms > 0:
        raise ValueError(f"DR needs a positive noise, not {vni_vrms}")
    return float(20 * np.log10(full_scale_vrms / vni_vrms))
