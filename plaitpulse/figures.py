from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from .waveform import WaveformError, average, check, crossings, segment, uniform

SETTLE_TOLERANCE = 0.05


def gaussian_derivative(time, sigma):
    """d^5/dt^5 exp(-t^2/(2 sigma^2)), first lobe positive."""
    x = np.asarray(time, dtype=float) / sigma
    return -(x**5 - 10 * x**3 + 15 * x) * np.exp(-x * x / 2) / sigma**5


@dataclass
class Fit:
    fidelity: float
    sigma: float
    delay: float


def fidelity(time, value, baseline=0.0, sigma_low=5e-12, sigma_high=300e-12, step=0.25e-12):
    """Peak normalised cross-correlation with the fifth-order Gaussian derivative."""
    grid, samples = uniform(time, np.asarray(value, dtype=float) - baseline, step)
    norm = np.sqrt(np.sum(samples**2))
    if norm == 0:
        raise WaveformError("pulse is flat")

    def correlate(sigma):
        half = int(np.ceil(7 * sigma / step))
        template = gaussian_derivative(step * np.arange(-half, half + 1), sigma)
        template /= np.sqrt(np.sum(template**2))
        product = signal.correlate(samples, template, mode="full", method="fft") / norm
        index = int(np.argmax(product))
        delay = grid[0] + step * (index - half)
        return product[index], delay

    # coarse scan first, because the correlation has side peaks over sigma
    sigmas = np.geomspace(sigma_low, sigma_high, 48)
    scores = [correlate(sigma)[0] for sigma in sigmas]
    best = int(np.argmax(scores))
    low = sigmas[max(best - 1, 0)]
    high = sigmas[min(best + 1, sigmas.size - 1)]
    result = optimize.minimize_scalar(lambda sigma: -correlate(sigma)[0], bounds=(low, high),
                                      method="bounded", options={"xatol": 1e-3 * low})
    sigma = result.x if -result.fun >= scores[best] else sigmas[best]
    score, delay = correlate(sigma)
    return Fit(float(score), float(sigma), float(delay))


def peak_to_peak_mv(value):
    value = np.asarray(value, dtype=float)
    if value.size == 0:
        raise WaveformError("empty waveform")
    return float(value.max() - value.min()) * 1e3


@dataclass
class SubPulse:
    amplitude: float
    rise: float
    fall: float

    @property
    def fwhm(self):
        return self.fall - self.rise

    @property
    def centre(self):
        return (self.rise + self.fall) / 2


def sub_pulse(time, value, baseline):
    """Amplitude above baseline and the half-maximum crossings around the peak."""
    time, value = check(time, value)
    peak = int(np.argmax(value))
    amplitude = value[peak] - baseline
    if amplitude <= 0:
        raise WaveformError("pulse never rises above its baseline")
    half = baseline + amplitude / 2

    before = np.flatnonzero(value[:peak] < half)
    after = np.flatnonzero(value[peak:] < half)
    if before.size == 0 or after.size == 0:
        raise WaveformError("pulse does not cross its half maximum on both sides")
    first = before[-1]
    last = peak + after[0]
    rise = _cross(time[first], time[first + 1], value[first], value[first + 1], half)
    fall = _cross(time[last - 1], time[last], value[last - 1], value[last], half)
    return SubPulse(float(amplitude), float(rise), float(fall))


def _cross(time0, time1, value0, value1, level):
    return time0 + (level - value0) / (value1 - value0) * (time1 - time0)


def dip_area_vps(time, value, baseline):
    """Area below baseline in V*ps, exact for the piecewise-linear waveform."""
    time, value = check(time, value)
    depth = baseline - value
    start, end = depth[:-1], depth[1:]
    width = np.diff(time)
    straddle = start * end < 0
    whole = np.maximum(start, 0) + np.maximum(end, 0)
    spread = np.where(straddle, np.abs(end - start), 1.0)
    area = np.where(straddle, np.maximum(start, end) ** 2 / spread, whole) * width / 2
    return float(np.sum(area)) * 1e12


def imbalance_pct(odd, even):
    if odd + even == 0:
        raise WaveformError("odd and even areas are both zero")
    return (odd - even) / (odd + even) * 100


def signed_worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


@dataclass
class Spacing:
    centres: np.ndarray
    spacings: np.ndarray
    errors: np.ndarray
    worst: float
    mean: float
    order_ok: int


def spacing(centres, target):
    centres = np.asarray(centres, dtype=float)
    if centres.size != 6:
        raise WaveformError(f"expected six sub-pulse centres, got {centres.size}")
    spacings = np.diff(centres)
    errors = spacings - target
    order = int(np.all(spacings > 0))
    return Spacing(centres, spacings, errors, signed_worst(errors), float(errors.mean()), order)


@dataclass
class GainStep:
    lsb: float
    errors: np.ndarray
    worst: float


def gain_step(values):
    values = np.asarray(values, dtype=float)
    if values.size != 8:
        raise WaveformError(f"expected eight code values, got {values.size}")
    lsb = (values[7] - values[0]) / 7
    if lsb == 0:
        raise WaveformError("code 7 and code 0 give the same value")
    codes = np.arange(8)
    errors = (values - (values[0] + codes * lsb)) / lsb
    return GainStep(float(lsb), errors, signed_worst(errors[1:7]))


def edge_windows(edges, end):
    """One window per edge, up to the next edge, and a median period for the last one."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError("need at least two trigger edges")
    period = float(np.median(np.diff(edges)))
    stops = np.append(edges[1:], edges[-1] + period)
    if stops[-1] > end:
        raise WaveformError("record ends before the last trigger period closes")
    return list(zip(edges, stops))


def window_pulses(time, value, windows):
    """Peak-to-peak (mV) and time (midway between maximum and minimum) per window."""
    heights, moments = [], []
    for start, stop in windows:
        piece_time, piece = segment(time, value, start, stop)
        heights.append(peak_to_peak_mv(piece))
        moments.append((piece_time[np.argmax(piece)] + piece_time[np.argmin(piece)]) / 2)
    return np.array(heights), np.array(moments)


@dataclass
class Wake:
    wake_ns: float
    late_pulses: int
    settled_mv: float


def wake(time, pad, trig, pd, ready):
    time, pad = check(time, pad)
    release = crossings(time, pd, rising=False, name="pd")
    if release.size == 0:
        raise WaveformError("pd never falls")
    release = release[0]
    raised = crossings(time, ready, rising=True, name="ready")
    raised = raised[raised > release]
    if raised.size == 0:
        raise WaveformError("ready never rises after pd falls")

    edges = crossings(time, trig, rising=True, name="trig")
    windows = edge_windows(edges, time[-1])
    if len(windows) < 3:
        raise WaveformError("fewer than three trigger periods")
    heights, moments = window_pulses(time, pad, windows)
    settled = float(heights[-3:].mean())
    if settled <= 0:
        raise WaveformError("no settled pulse")
    good = np.abs(heights - settled) <= SETTLE_TOLERANCE * settled
    starts = np.array([start for start, _ in windows])

    first = np.flatnonzero(good & (starts > release))
    if first.size == 0:
        raise WaveformError("no pulse within tolerance after pd falls")
    late = int(np.sum(~good & (starts > raised[0])))
    return Wake(float(moments[first[0]] - release) * 1e9, late, settled)


def average_power_mw(time, supplies, edges, periods):
    """Mean of the sum of voltage times current over the last periods trigger periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 1:
        raise WaveformError(f"fewer than {periods} trigger periods")
    start, stop = edges[-1 - periods], edges[-1]
    power = sum(np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
                for voltage, current in supplies)
    return average(time, power, start, stop) * 1e3
