"""Linear phase-domain loop"""

import numpy as np

REF_HZ = 50e6


def filter_impedance(s, r1, c1, c2, r3, c3):
    """Transimpedance from pump current to the oscillator input."""
    z_series = r1 + 1.0 / (s * c1)
    z_pole3 = r3 + 1.0 / (s * c3)
    y_vctrl = 1.0 / z_series + s * c2 + 1.0 / z_pole3
    return (1.0 / y_vctrl) / (1.0 + s * r3 * c3)


def open_loop(f_hz, icp, kvco_hz, n, impedance, ref_hz=REF_HZ, sampling_delay=True):
    """L(j 2 pi f) = Icp Z Kvco / (s N), with the detector's half-period delay."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    gain = icp * impedance(s) * kvco_hz / (s * n)
    if sampling_delay:
        gain = gain * np.exp(-s * 0.5 / ref_hz)
    return gain


def frequency_grid(f_low=1e3, f_high=100e6, points_per_decade=2000):
    decades = np.log10(f_high / f_low)
    return np.logspace(np.log10(f_low), np.log10(f_high), int(decades * points_per_decade) + 1)


def closed_loop_bandwidth(f_hz, loop_gain):
    """-3 dB frequency of |L/(1+L)| above its peak, by log interpolation."""
    closed = np.abs(loop_gain / (1.0 + loop_gain))
    magnitude_db = 20 * np.log10(closed / closed[0])
    below = np.nonzero(magnitude_db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop never falls 3 dB inside the frequency grid")
    k = below[0]
    fraction = (-3.0103 - magnitude_db[k - 1]) / (magnitude_db[k] - magnitude_db[k - 1])
    return float(10 ** (np.log10(f_hz[k - 1]) + fraction * np.log10(f_hz[k] / f_hz[k - 1])))


def phase_margin(f_hz, loop_gain):
    """Crossover frequency and phase margin of L."""
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size != 1:
        raise ValueError(f"loop gain crosses unity {crossings.size} times")
    k = crossings[0]
    fraction = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    crossover = 10 ** (np.log10(f_hz[k]) + fraction * np.log10(f_hz[k + 1] / f_hz[k]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(crossover), float(180.0 + np.degrees(phase_at))


def pump_current_for(crossover_hz, r1, kvco_hz, n):
    """Pump current that puts Icp R1 Kvco / N at 2 pi times the crossover."""
    return 2 * np.pi * crossover_hz * n / (r1 * kvco_hz)
