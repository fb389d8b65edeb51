"""Linear phase-domain loop"""

import numpy as np

REF_HZ = 50e6

# Highest loop gain that the 3-bit trim leaves, as a share of the nominal product
TOP_TRIM_GAIN = 1.23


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


FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
FILTER_START = {"r1": 27e3, "c1": 53e-12, "c2": 1.5e-12, "r3": 20e3, "c3": 0.3e-12}


def vctrl_impedance(s, r1, c1, c2, r3, c3):
    """Impedance that the pump sees at vctrl."""
    return 1.0 / (1.0 / (r1 + 1.0 / (s * c1)) + s * c2 + 1.0 / (r3 + 1.0 / (s * c3)))


def fit_filter(f_hz, z_vctrl, z_vtune, misfit_limit=0.01):
    """R1, C1, C2, R3 and C3 fitted to the impedance at vctrl and the transimpedance to vtune.

    The transimpedance alone fixes only four combinations of the five values, so both are fitted.
    """
    from scipy.optimize import least_squares

    f = np.asarray(f_hz, dtype=float)
    z_vctrl = np.asarray(z_vctrl, dtype=complex)
    z_vtune = np.asarray(z_vtune, dtype=complex)
    if f.size < 10 or f.shape != z_vctrl.shape or f.shape != z_vtune.shape:
        raise ValueError("need ten or more frequencies, each with both impedances")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z_vctrl)) and np.all(np.isfinite(z_vtune))):
        raise ValueError("the filter data hold non-numbers")
    if np.any(f <= 0) or np.any(np.abs(z_vctrl) == 0) or np.any(np.abs(z_vtune) == 0):
        raise ValueError("the filter data hold a zero frequency or impedance")
    s = 2j * np.pi * f

    def residual(logs):
        values = np.exp(logs)
        error = np.concatenate([np.log(vctrl_impedance(s, *values) / z_vctrl),
                                np.log(filter_impedance(s, *values) / z_vtune)])
        return np.concatenate([error.real, error.imag])

    # Start from the plan's sizes at three scales and keep the best fit
    nominal = np.log([FILTER_START[key] for key in FILTER_KEYS])
    limits = (nominal - np.log(10.0), nominal + np.log(10.0))
    best = None
    for scale in (0.7, 1.0, 1.4):
        start = nominal + np.log(scale)
        result = least_squares(residual, start, bounds=limits, xtol=1e-12, ftol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    values = dict(zip(FILTER_KEYS, (float(v) for v in np.exp(best.x))))
    error = residual(best.x)
    misfit = float(np.max(np.abs(np.exp(error[: 2 * f.size] + 1j * error[2 * f.size:]) - 1)))
    if not misfit <= misfit_limit:
        raise ValueError(f"the fitted network misses the data by {misfit:.1%}")
    return values, misfit


def loop_figures(icp, kvco_hz, n, network, ref_hz=REF_HZ, gain=1.0):
    """Crossover, closed-loop bandwidth and phase margin of the pump, filter and oscillator.

    gain scales the loop gain, for example TOP_TRIM_GAIN for the top of the trim budget.
    """
    if not gain > 0:
        raise ValueError(f"loop gain scale must be positive, found {gain}")
    f = frequency_grid()
    loop = open_loop(f, gain * icp, kvco_hz, n, lambda s: filter_impedance(s, *(network[k] for k in FILTER_KEYS)),
                     ref_hz=ref_hz)
    crossover, margin = phase_margin(f, loop)
    return {"crossover_hz": crossover, "bw_hz": closed_loop_bandwidth(f, loop), "pm_deg": margin}
