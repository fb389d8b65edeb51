"""Phase noise and random jitter estimate"""

import numpy as np

REF_HZ = 50e6
BAND_HZ = (10e3, 25e6)

# Spectra are single-sided. L(f) is kept as a linear ratio per Hz, half of S_phi(f).


def offset_grid(f_low=BAND_HZ[0], f_high=BAND_HZ[1], points_per_decade=200):
    decades = np.log10(f_high / f_low)
    return np.logspace(np.log10(f_low), np.log10(f_high), int(decades * points_per_decade) + 1)


def finite(name, values):
    """The values as an array; an empty, NaN or infinite input is an error."""
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or not finite")
    return array


# Loop transfers

def open_loop_response(open_loop, f_hz):
    """L(j 2 pi f) from a callable of frequency or from a table (frequencies, complex gains).

    A table is interpolated in log frequency on log magnitude and unwrapped phase, and must
    cover every frequency asked for.
    """
    f_hz = finite("frequency", f_hz).astype(float)
    if callable(open_loop):
        gain = np.asarray(open_loop(f_hz), dtype=complex)
        if gain.shape != f_hz.shape:
            raise ValueError("open-loop callable returned the wrong shape")
        return finite("open-loop gain", gain)
    try:
        table_f, table_gain = open_loop
    except (TypeError, ValueError) as error:
        raise ValueError("open loop must be a callable or a (frequencies, gains) pair") from error
    table_f = finite("open-loop frequencies", table_f).astype(float)
    table_gain = finite("open-loop gains", table_gain).astype(complex)
    if table_f.shape != table_gain.shape or table_f.size < 2 or np.any(np.diff(table_f) <= 0):
        raise ValueError("open-loop table needs rising frequencies and one gain each")
    if f_hz.min() < table_f[0] * (1 - 1e-9) or f_hz.max() > table_f[-1] * (1 + 1e-9):
        raise ValueError(f"open-loop table covers {table_f[0]:.3g} to {table_f[-1]:.3g} Hz only")
    if np.any(table_gain == 0):
        raise ValueError("open-loop table holds a zero gain")
    log_f = np.log(table_f)
    magnitude = np.interp(np.log(f_hz), log_f, np.log(np.abs(table_gain)))
    phase = np.interp(np.log(f_hz), log_f, np.unwrap(np.angle(table_gain)))
    return np.exp(magnitude + 1j * phase)


TRANSFERS = {
    "oscillator": lambda gain: np.abs(1.0 / (1.0 + gain)) ** 2,
    "reference": lambda gain: np.abs(gain / (1.0 + gain)) ** 2,
    "output": lambda gain: np.ones(gain.shape),
}


def shaped_sources(f_hz, open_loop, sources):
    """Closed-loop output phase noise of each source.

    sources maps a name to (open-loop phase noise at the output, transfer): 'oscillator' goes
    through 1/(1+L), 'reference' through L/(1+L), and 'output' is added after the loop.
    """
    gain = open_loop_response(open_loop, f_hz)
    shaped = {}
    for name, (phase_noise, transfer) in sources.items():
        if transfer not in TRANSFERS:
            raise ValueError(f"unknown transfer {transfer} for {name}")
        shaped[name] = finite(name, phase_noise) * TRANSFERS[transfer](gain)
    return shaped


# Oscillator

def isf_phase_noise(f_hz, isf, white, flicker=(), nodes=1):
    """Ring phase noise (white part, flicker part) from the impulse sensitivity function.

    isf holds the phase shift per unit charge (rad/C) at evenly spread points of one cycle,
    white the white current noise (A^2/Hz) into the same node at the same points, and
    flicker one (points x offsets) array a device with its flicker current noise (A^2/Hz).
    A device's flicker is one slow source whose level follows the cycle, so only the mean
    of the function times its amplitude upconverts it. nodes counts the equal ring nodes.
    """
    f_hz = finite("frequency", f_hz).astype(float)
    isf = finite("isf", isf).astype(float)
    white = finite("white noise", white).astype(float)
    if white.shape != isf.shape:
        raise ValueError("white noise and isf need the same points")
    omega = 2 * np.pi * f_hz
    white_part = nodes * np.mean(isf**2 * white) / (2 * omega**2)
    flicker_part = np.zeros_like(f_hz)
    for device in flicker:
        device = finite("flicker noise", device).astype(float)
        if device.shape != (isf.size, f_hz.size):
            raise ValueError("flicker noise needs one row a point and one column an offset")
        coupled = np.mean(isf[:, None] * np.sqrt(device), axis=0)
        flicker_part = flicker_part + nodes * coupled**2 / (2 * omega**2)
    return white_part, flicker_part


def frequency_noise_phase_noise(f_hz, sensitivity, spectrum):
    """Phase noise of a noise spectrum that moves the frequency by sensitivity (Hz a unit)."""
    f_hz = finite("frequency", f_hz).astype(float)
    spectrum = finite("spectrum", spectrum).astype(float)
    return sensitivity**2 * spectrum / (2 * f_hz**2)


# Loop sources

def pump_phase_noise(white, flicker, icp, n, duty):
    """Pump current noise as output phase noise before shaping: N^2 S_i / Kd^2, Kd = Icp / 2 pi.

    The pump reaches vctrl for duty of each reference cycle, so its white noise counts with
    duty and its slow flicker with duty squared.
    """
    if not 0 < duty <= 1:
        raise ValueError(f"pump duty {duty} outside (0, 1]")
    if icp <= 0:
        raise ValueError("pump current must be positive")
    current = duty * finite("pump white", white) + duty**2 * finite("pump flicker", flicker)
    return n**2 * current * (2 * np.pi / icp) ** 2 / 2


def edge_jitter_phase_noise(f_hz, jitter_s, edge_rate_hz, carrier_hz):
    """White timing jitter of edges at edge_rate_hz as output phase noise before shaping."""
    f_hz = finite("frequency", f_hz).astype(float)
    timing = 2 * jitter_s**2 / edge_rate_hz
    return np.full_like(f_hz, (2 * np.pi * carrier_hz) ** 2 * timing / 2)


def edge_jitter(white_current, drive_current, capacitance, swing):
    """rms timing error of one edge driven by a constant current.

    White noise current integrates into charge for the time the output takes to reach
    mid-swing, and that charge over the drive current is the timing error.
    """
    if drive_current <= 0 or capacitance <= 0:
        raise ValueError("edge needs a positive drive current and load")
    transition = capacitance * swing / 2 / drive_current
    return float(np.sqrt(white_current / 2 * transition) / drive_current)


def mash_phase_noise(f_hz, ref_hz=REF_HZ, order=3):
    """Quantisation noise of a MASH at the divider, one output period a step, before shaping."""
    f_hz = finite("frequency", f_hz).astype(float)
    shaping = (2 * np.sin(np.pi * f_hz / ref_hz)) ** (2 * (order - 1))
    return (2 * np.pi) ** 2 / (12 * ref_hz) * shaping


# Integration

def integrated_jitter(f_hz, phase_noise, carrier_hz, band=BAND_HZ):
    """rms jitter (s) of a phase noise L(f) over the band: sqrt(2 int L df) / (2 pi fc)."""
    f_hz = finite("frequency", f_hz).astype(float)
    phase_noise = finite("phase noise", phase_noise).astype(float)
    if f_hz.shape != phase_noise.shape or f_hz.size < 2 or np.any(np.diff(f_hz) <= 0):
        raise ValueError("phase noise needs one value at each rising frequency")
    if np.any(phase_noise < 0):
        raise ValueError("phase noise is negative")
    if f_hz[0] > band[0] * (1 + 1e-9) or f_hz[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"phase noise covers {f_hz[0]:.3g} to {f_hz[-1]:.3g} Hz, not the band")
    keep = (f_hz >= band[0] * (1 - 1e-9)) & (f_hz <= band[1] * (1 + 1e-9))
    power = 2 * np.trapezoid(phase_noise[keep], f_hz[keep])
    return float(np.sqrt(power) / (2 * np.pi * carrier_hz))


def jitter_table(f_hz, shaped, carrier_hz, band=BAND_HZ):
    """Each source's rms jitter (s) and the total, summed in power."""
    shares = {name: integrated_jitter(f_hz, noise, carrier_hz, band) for name, noise in shaped.items()}
    total = float(np.sqrt(sum(value**2 for value in shares.values())))
    return total, shares


def dbc(phase_noise):
    return 10 * np.log10(phase_noise)


def at_offset(f_hz, phase_noise, offset):
    """L at one offset, interpolated in log-log."""
    if not f_hz[0] <= offset <= f_hz[-1]:
        raise ValueError(f"offset {offset:.3g} Hz outside the grid")
    return float(np.exp(np.interp(np.log(offset), np.log(f_hz), np.log(phase_noise))))
