"""Event-driven loop model"""

import bisect
import heapq
import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from model import params as model_params

# Longest step over which the oscillator is linearised about vtune
MAX_STEP_S = 5e-9

# fb falls this many oscillator cycles before the end of a divider cycle
FB_LOW_CYCLES = 6

# Time constant of the oscillator's fixed-share filter (1.5 MOhm) with settle low
FILTER_TAU_S = 35e-6

# The start-up bench calls a frequency settled within 0.5 % of its final value
SETTLED_FRACTION = 0.005

# Oscillator start-up keys, with their ranges
START_UP_KEYS = {
    "oscillator_start_s": (0.0, 1e-3),
    "oscillator_fine_settle_s": (0.0, 1e-3),
    "oscillator_release_step": (-0.5, 0.5),
    "oscillator_filter_tau_s": (0.0, 1e-2),
}


@dataclass
class Outputs:
    """Logic outputs that drive the analog blocks."""

    band: int = 0
    fine: int = 64
    cp_code: int = 0
    n: int = 16
    force_tap: int = 0
    hold: bool = False
    realign: bool = False
    late_clr: bool = False
    wd_bound: int = 1
    en: bool = False
    settle: bool = False


def start_up(table, where="parameters"):
    """The oscillator's start-up keys of a table, each checked, zero when absent."""
    values = {}
    for key, (low, high) in START_UP_KEYS.items():
        value = table.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise model_params.ParameterError(f"{where}: {key} must be a finite number, found {value!r}")
        if not low <= value <= high:
            raise model_params.ParameterError(f"{where}: {key} = {value} lies outside {low} to {high}")
        values[key] = float(value)
    return values


def load(path):
    """Checked parameters of one corner, with the oscillator's start-up keys."""
    table = model_params.load(path)
    start_up(table, str(path))
    return table


class Filter:
    """Pump current into C2, R1 C1 to ground, vtune on C3 behind R3.

    State x = (v1, v2, v3): the C1 node, vctrl and vtune. C x' = G x + e2 i is
    solved exactly in its modes, so a step of any length with a constant current
    costs one exponential per mode.
    """

    def __init__(self, r1, c1, c2, r3, c3):
        self.capacitance = (c1, c2, c3)
        a = np.array(
            [
                [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
                [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
            ]
        )
        b = np.array([0.0, 1 / c2, 0.0])
        eigenvalues, vectors = np.linalg.eig(a)
        order = np.argsort(-eigenvalues.real)
        eigenvalues = eigenvalues.real[order]
        vectors = vectors.real[:, order]

        # Charge is conserved, so one mode is exactly a pure integrator
        eigenvalues[np.abs(eigenvalues) < 1e-9 * np.abs(eigenvalues).max()] = 0.0
        inverse = np.linalg.inv(vectors)
        self.modes = [float(value) for value in eigenvalues]
        self.to_nodes = vectors.tolist()
        self.to_modes = inverse.tolist()
        self.input = (inverse @ b).tolist()

    @staticmethod
    def _phi(rate, tau):
        """(exp(rate tau) - 1) / rate and its integral over tau."""
        if rate == 0.0:
            return tau, 0.5 * tau * tau
        phi1 = math.expm1(rate * tau) / rate
        return phi1, (phi1 - tau) / rate

    def step(self, x, current, tau):
        """Node voltages after tau with a constant current, and the integral of vtune."""
        x1, x2, x3 = x
        z_end = []
        z_area = []
        for row, rate, gain in zip(self.to_modes, self.modes, self.input):
            z = row[0] * x1 + row[1] * x2 + row[2] * x3
            phi1, phi2 = self._phi(rate, tau)
            z_end.append(z * math.exp(rate * tau) + gain * current * phi1)
            z_area.append(z * phi1 + gain * current * phi2)
        x_end = [row[0] * z_end[0] + row[1] * z_end[1] + row[2] * z_end[2] for row in self.to_nodes]
        vtune = self.to_nodes[2]
        return x_end, vtune[0] * z_area[0] + vtune[1] * z_area[1] + vtune[2] * z_area[2]

    def charge(self, x):
        return sum(c * v for c, v in zip(self.capacitance, x))


class Oscillator:
    """Band tables interpolated in vtune, scaled by the fine DAC."""

    def __init__(self, vco):
        self.vtune = list(vco["vtune"])
        self.bands = [list(row) for row in vco["bands"]]
        self.fine_codes = list(vco["fine_codes"])
        self.fine_scale = list(vco["fine_scale"])
        self.fine_factors = {}

    def band_frequency(self, band, vtune):
        """Frequency and slope of one band at fine = 64, extrapolated linearly."""
        table = self.bands[band]
        k = bisect.bisect_right(self.vtune, vtune) - 1
        k = min(max(k, 0), len(self.vtune) - 2)
        slope = (table[k + 1] - table[k]) / (self.vtune[k + 1] - self.vtune[k])
        return table[k] + slope * (vtune - self.vtune[k]), slope

    def fine_factor(self, fine):
        if fine not in self.fine_factors:
            self.fine_factors[fine] = float(np.interp(fine, self.fine_codes, self.fine_scale))
        return self.fine_factors[fine]


class Loop:
    """Phase-domain loop stepped once per reference cycle.

    step(outputs, before) takes the logic outputs sampled just after reference edge
    k, and optionally those sampled just before it, and returns the pin events
    (time in s, pin, level) of ref_clk, fb and late that fall before edge k + 1, in
    time order. The rising ref_clk edge at the start of the cycle is not among
    them: the caller drives it between the two samples.
    """

    def __init__(self, params):
        self.params = params
        self.period = 1.0 / params["ref_hz"]
        self.vdd = params["vdd"]
        self.filter = Filter(**params["filter"])
        self.oscillator = Oscillator(params["vco"])

        # Analog state
        self.slot = 0
        self.t = 0.0
        self.x = [0.0, 0.0, 0.0]
        self.outputs = Outputs()
        self.en_since = None

        # Oscillator start-up and the fine code's settling
        keys = start_up(params)
        self.start_s = max(keys["oscillator_start_s"], params["bias_settle_s"])
        self.release_step = keys["oscillator_release_step"]
        self.filter_tau = keys["oscillator_filter_tau_s"] or FILTER_TAU_S
        self.settle_tau = self._settle_tau(keys["oscillator_fine_settle_s"])
        self.fine_from = self.fine_to = self.oscillator.fine_factor(self.outputs.fine)
        self.fine_since = 0.0
        self.fine_tau = 0.0

        # Divider: phase in oscillator cycles since the last cycle end
        self.phase = 0.0
        self.ratio = 16
        self.ratios = deque([16])
        self.fb_falling_done = False
        self.fb_level = True
        self.park_armed_at = None
        self.parked = False
        self.restart_slot = None

        # Detector, pump and window detector
        self.up = False
        self.dn = False
        self.reset_pending = False
        self.alone_since = None
        self.over_bound = []

        # Disturbances
        self.gaps = []
        self.frequency_offset = 0.0
        self.forced_hz = None
        self.drift = None

        self.queue = []
        self.sequence = 0

    # Disturbances

    def add_reference_gap(self, start_s, stop_s):
        """Drop every reference edge in [start, stop)."""
        self.gaps.append((start_s, stop_s))

    def reference_present(self, slot=None):
        slot = self.slot if slot is None else slot
        t = slot * self.period
        return not any(start <= t < stop for start, stop in self.gaps)

    def multiplier(self, t):
        value = 1.0 + self.frequency_offset
        if self.drift is not None:
            value *= self.drift(t)
        return value

    # Observed values

    @property
    def vctrl(self):
        return self.x[1]

    @property
    def vtune(self):
        return self.x[2]

    def vmon(self):
        """Static vlow and vhigh of the drift monitor."""
        vmon = self.params["vmon"]
        return self.x[1] < vmon["low_v"], self.x[1] > vmon["high_v"]

    def frequency(self, t=None, vtune=None):
        t = self.t if t is None else t
        vtune = self.x[2] if vtune is None else vtune
        f, _ = self._oscillator(t, vtune)
        return f

    def clear_late(self, t):
        """late_clr at time t: clear late unless a one-sided pulse is still over the bound."""
        for start, stop in self.over_bound:
            if start <= t and (stop is None or t < stop):
                return False
        return True

    # Internal pieces

    def _settle_tau(self, settle_s):
        """Time constant that brings the step from code 127 to 64 within the settled band in settle_s."""
        if settle_s == 0.0:
            return 0.0
        step = abs(self.oscillator.fine_factor(127) / self.oscillator.fine_factor(64) - 1)
        return settle_s / math.log(max(step / SETTLED_FRACTION, math.e))

    def fine_factor(self, t):
        """Fine scale at time t, moving from its last value toward the code's own."""
        if self.fine_tau == 0.0:
            return self.oscillator.fine_factor(self.outputs.fine)
        if t <= self.fine_since:
            return self.fine_from
        decay = math.exp(-(t - self.fine_since) / self.fine_tau)
        return self.fine_to + (self.fine_from - self.fine_to) * decay

    def _fine_changed(self, previous, outputs, t):
        """Restart the fine scale's approach after a new code or a settle edge."""
        now = self.oscillator.fine_factor(previous.fine) if self.fine_tau == 0.0 else self.fine_factor(t)
        if not outputs.en:
            # The oscillator is off, so its filters start from the code's own level
            now = self.oscillator.fine_factor(outputs.fine)
        elif previous.settle and not outputs.settle:
            now *= 1 + self.release_step
        self.fine_from = now
        self.fine_to = self.oscillator.fine_factor(outputs.fine)
        self.fine_since = t
        self.fine_tau = self.settle_tau if outputs.settle else self.filter_tau

    def _schedule(self, t, kind):
        self.sequence += 1
        heapq.heappush(self.queue, (t, self.sequence, kind))

    def _oscillator(self, t, vtune):
        if self.forced_hz is not None:
            return self.forced_hz, 0.0
        out = self.outputs
        band_f, slope = self.oscillator.band_frequency(out.band, vtune)
        scale = self.fine_factor(t) * self.multiplier(t)
        return max(band_f * scale, 1e6), slope * scale

    def _running(self, t):
        settle = self.params["bias_settle_s"]
        return self.en_since is not None and t >= self.en_since + settle

    def _oscillating(self, t):
        return self.en_since is not None and t >= self.en_since + self.start_s

    def _pump_current(self):
        out = self.outputs
        if out.hold or not self._running(self.t):
            return -self.params["leakage_a"]
        icp = self.params["icp"][out.cp_code]
        mismatch = self.params["icp_mismatch"][out.cp_code]
        i_up = icp * (1 + mismatch / 2)
        i_dn = icp * (1 - mismatch / 2)
        return self.up * i_up - self.dn * i_dn - self.params["leakage_a"]

    def _filter_step(self, tau):
        """Advance the filter by tau and return the integral of vtune."""
        out = self.outputs
        if out.force_tap:
            tap = self.params["taps"][out.force_tap - 1]
            tau_f = self.params["force_tau_s"]
            decay = math.exp(-tau / tau_f)
            area = tap * tau + (self.x[2] - tap) * tau_f * (1 - decay)
            return [tap + (v - tap) * decay for v in self.x], area
        return self.filter.step(self.x, self._pump_current(), tau)

    def _clamp(self, x):
        return [min(max(v, 0.0), self.vdd) for v in x]

    def _threshold(self):
        return self.ratio - FB_LOW_CYCLES if not self.fb_falling_done else self.ratio

    def _advance(self, t_end):
        """Move to t_end, or stop early where the divider reaches its next threshold."""
        while self.t < t_end:
            tau = min(t_end - self.t, MAX_STEP_S)
            counting = self._oscillating(self.t) and not self.parked
            x_end, area = self._filter_step(tau)
            if counting:
                f0, slope = self._oscillator(self.t, self.x[2])
                v0 = self.x[2]
                advance = f0 * tau + slope * (area - v0 * tau)
                need = self._threshold() - self.phase
                if advance >= need:
                    tau = self._crossing(f0, slope, v0, need, tau)
                    x_end, _ = self._filter_step(tau)
                    self.x = self._clamp(x_end)
                    self.t += tau
                    self.phase = self._threshold()
                    return True
                self.phase += advance
            self.x = self._clamp(x_end)
            self.t += tau
        return False

    def _crossing(self, f0, slope, v0, need, tau_max):
        """Time at which the phase gained over the step reaches need, by Newton."""
        tau = min(need / f0, tau_max)
        for _ in range(6):
            x_end, area = self._filter_step(tau)
            gained = f0 * tau + slope * (area - v0 * tau)
            rate = max(f0 + slope * (x_end[2] - v0), 1e6)
            correction = (gained - need) / rate
            tau = min(max(tau - correction, 0.0), tau_max)
            if abs(correction) < 1e-16:
                break
        return tau

    def _count_event(self):
        """Divider threshold reached at self.t."""
        delay = self.params["divider_delay_s"]
        if not self.fb_falling_done:
            self.fb_falling_done = True
            self._schedule(self.t + delay, "fb_fall")
            return
        self._schedule(self.t + delay, "fb_rise")
        self.phase -= self.ratio
        self.fb_falling_done = False
        self.ratio = self.ratios.popleft() if self.ratios else self.outputs.n
        if self.park_armed_at is not None and self.t >= self.park_armed_at:
            self.parked = True
            self.phase = 0.0
            self.park_armed_at = None

    # Detector

    def _pfd_changed(self, t):
        alone = self.up != self.dn
        if alone and self.alone_since is None:
            self.alone_since = t
            bound = self.params["window_bound_s"][self.outputs.wd_bound]
            self._schedule(t + bound, ("late", t))
        elif not alone and self.alone_since is not None:
            if self.over_bound and self.over_bound[-1][0] >= self.alone_since and self.over_bound[-1][1] is None:
                self.over_bound[-1] = (self.over_bound[-1][0], t)
            self.alone_since = None
        if self.up and self.dn and not self.reset_pending:
            self.reset_pending = True
            self._schedule(t + self.params["pfd_reset_delay_s"], "pfd_reset")

    def _pfd_edge(self, t, side):
        if self.outputs.hold or not self._running(t):
            return
        setattr(self, side, True)
        self._pfd_changed(t)

    def _pfd_clear(self, t):
        self.up = self.dn = False
        self.reset_pending = False
        self._pfd_changed(t)

    # Reference edge and cycle

    def _reference_edge(self, t):
        if self.restart_slot is not None and self.slot >= self.restart_slot and self.parked:
            self.parked = False
            self.restart_slot = None
            self.phase = 0.0
            self.fb_falling_done = False
            self.ratio = self.outputs.n
            self.ratios = deque([self.outputs.n])
        self._pfd_edge(t, "up")

    def _apply(self, outputs, t):
        previous = self.outputs
        self.outputs = outputs
        if outputs.en and self.en_since is None:
            self.en_since = t
        elif not outputs.en:
            self.en_since = None
        if (outputs.fine, outputs.settle, outputs.en) != (previous.fine, previous.settle, previous.en):
            self._fine_changed(previous, outputs, t)
        if outputs.hold and (self.up or self.dn):
            self._pfd_clear(t)

        # Arm the park on the falling edge after the first cycle with realign
        if outputs.realign and not previous.realign:
            self.park_armed_at = t + self.period / 2
            self.restart_slot = self.slot + 2

    def step(self, outputs, before=None):
        t0 = self.slot * self.period
        t1 = t0 + self.period
        self.t = max(self.t, t0)
        events = []

        # Let the edge meet the outputs from before it, which include changes made
        # on the falling reference edge and in the fb domain since the last sample
        if before is not None:
            self._apply(before, t0)
        if self.reference_present():
            self._reference_edge(t0)
            events.append((t0 + self.period / 2, "ref_clk", 0))
        self._apply(outputs, t0)

        while True:
            t_next = self.queue[0][0] if self.queue else math.inf
            if t_next >= t1:
                if self._advance(t1):
                    self._count_event()
                    continue
                break
            if self._advance(t_next):
                self._count_event()
                continue
            _, _, kind = heapq.heappop(self.queue)
            self._event(kind, events)

        self.slot += 1
        events.sort(key=lambda item: item[0])
        return events

    def _event(self, kind, events):
        t = self.t
        if kind == "fb_rise":
            self.fb_level = True
            events.append((t, "fb", 1))
            self._pfd_edge(t, "dn")
        elif kind == "fb_fall":
            self.fb_level = False
            events.append((t, "fb", 0))
            self.ratios.append(self.outputs.n)
        elif kind == "pfd_reset":
            if self.reset_pending:
                self._pfd_clear(t)
        elif isinstance(kind, tuple) and kind[0] == "late":
            if self.alone_since == kind[1]:
                self.over_bound.append((t, None))
                del self.over_bound[:-4]
                events.append((t, "late", 1))
