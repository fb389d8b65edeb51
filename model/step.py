"""Phase-step response of the linear loop"""

import control
import numpy as np
from scipy import optimize

from model import linear
from model.linear import FILTER_KEYS, FILTER_START, vctrl_impedance

REF_HZ = 50e6
N = 16
PADE_ORDER = 6
READ_LATE = 0.5


def fit_filter(f_hz, z_vctrl, z_vtune):
    """R1, C1, C2, R3 and C3 that best match the transimpedances to vctrl and to vtune.

    The transimpedance to vtune alone leaves one of the five values free, so both are fitted.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    measured = np.concatenate([np.asarray(z_vctrl, dtype=complex), np.asarray(z_vtune, dtype=complex)])
    if measured.shape != (2 * f_hz.size,) or f_hz.ndim != 1 or f_hz.size < 10:
        raise ValueError("transimpedances need ten or more points, one a frequency")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(measured))):
        raise ValueError("transimpedance holds a non-finite value")
    if np.any(f_hz <= 0) or np.any(measured == 0):
        raise ValueError("transimpedance holds a zero frequency or a zero value")
    s = 2j * np.pi * f_hz
    start = np.log([FILTER_START[key] for key in FILTER_KEYS])

    # Fit in log parameters and log impedance, so every decade weighs the same
    def residual(log_values):
        values = np.exp(log_values)
        model = np.concatenate([vctrl_impedance(s, *values), linear.filter_impedance(s, *values)])
        error = np.log(model / measured)
        return np.concatenate([error.real, error.imag])

    # Keep every value within a factor of 4 of the drawn network, so a broken run cannot fit
    result = optimize.least_squares(residual, start, bounds=(start - np.log(4), start + np.log(4)),
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=5000)
    values = dict(zip(FILTER_KEYS, np.exp(result.x)))
    worst = np.max(np.abs(residual(result.x)))
    pinned = np.isclose(np.abs(result.x - start), np.log(4), rtol=1e-3)
    if not result.success or worst > 0.1 or np.any(pinned):
        raise ValueError(f"filter fit misses the measured transimpedance by {worst:.3g} (log)")
    return values


class LoopModel:
    """Loop in time normalised to the reference period, with the detector's half-period delay."""

    def __init__(self, icp, kvco_hz, network, n=N, ref_hz=REF_HZ, pade_order=PADE_ORDER):
        for name, value in (("icp", icp), ("kvco_hz", kvco_hz), ("n", n), ("ref_hz", ref_hz)):
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value}")
        missing = [key for key in FILTER_KEYS if key not in network]
        if missing:
            raise ValueError("filter values missing: " + ", ".join(missing))
        period = 1.0 / ref_hz
        self.icp = icp
        self.c1 = network["c1"]
        self.period = period
        s = control.tf("s")

        # Normalise every time constant to the period and every capacitance to C1
        tau1 = network["r1"] * network["c1"] / period
        tau3 = network["r3"] * network["c3"] / period
        c2 = network["c2"] / network["c1"]
        c3 = network["c3"] / network["c1"]
        admittance = 1 + s * tau3 + c2 * (1 + s * tau1) * (1 + s * tau3) + c3 * (1 + s * tau1)
        self.to_vctrl = (1 + s * tau1) * (1 + s * tau3) / (s * admittance)
        to_vtune = (1 + s * tau1) / (s * admittance)

        delay_num, delay_den = control.pade(0.5, pade_order)
        self.delay = control.tf(delay_num, delay_den)
        gain = icp * kvco_hz * period**2 / (n * network["c1"])
        self.loop_gain = gain * self.delay * to_vtune / s
        self.error = control.feedback(control.tf([1], [1]), self.loop_gain)

    def _step(self, system, times_s):
        times = np.asarray(times_s, dtype=float) / self.period
        if times.size == 0 or np.any(np.diff(times) <= 0) or times[0] < 0:
            raise ValueError("sample times must be rising and start at or after the step")
        grid = np.linspace(0.0, times[-1], int(np.ceil(times[-1] * 20)) + 2)
        response = control.step_response(system, T=grid).outputs
        return np.interp(times, grid, np.squeeze(response))

    def offsets(self, step_s, times_s):
        """fb minus ref edge time after the reference is delayed by step_s at time 0."""
        return -step_s * self._step(self.error, times_s)

    def edge_offsets(self, step_s, edges_s):
        """Offsets as the detector sees them at each edge after the step (the first edge at 0)."""
        # The pump puts each edge's charge in at once where the model spreads it over the
        # period, so the model is read half a period after each edge.
        return self.offsets(step_s, np.asarray(edges_s, dtype=float) + READ_LATE * self.period)

    def vctrl(self, step_s, times_s):
        """Change of vctrl (V) after the same step."""
        # Each pump pulse lands on its edge, so the delay acts in the loop and not on this path
        return -step_s * self.icp / self.c1 * self._step(self.to_vctrl * self.error, times_s)

    def vctrl_means(self, step_s, edges_s, points=40):
        """Mean change of vctrl over each interval between consecutive edges, read as edge_offsets."""
        edges_s = np.asarray(edges_s, dtype=float) + READ_LATE * self.period
        if edges_s.size < 2:
            raise ValueError("need two or more edges")
        fraction = (np.arange(points) + 0.5) / points
        grid = (edges_s[:-1, None] + np.diff(edges_s)[:, None] * fraction).ravel()
        return self.vctrl(step_s, grid).reshape(-1, points).mean(axis=1)
