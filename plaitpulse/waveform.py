import numpy as np


class WaveformError(ValueError):
    pass


def check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError("time and value must be 1-D vectors of equal length")
    if time.size < 2:
        raise WaveformError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError("time must increase")
    return time, value


def segment(time, value, start, stop):
    time, value = check(time, value)
    if not start < stop:
        raise WaveformError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def integral(time, value, start, stop):
    time, value = segment(time, value, start, stop)
    return float(np.trapezoid(value, time))


def average(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def uniform(time, value, step):
    time, value = check(time, value)
    if step <= 0:
        raise WaveformError("resampling step must be positive")
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def crossings(time, value, rising=True, hysteresis=0.2, name="signal"):
    """Mid-level crossings, each counted once the signal has passed both hysteresis levels."""
    time, value = check(time, value)
    low, high = value.min(), value.max()
    swing = high - low
    if swing <= 0:
        raise WaveformError(f"{name} never switches")
    middle = (low + high) / 2
    signal = value if rising else -value
    level = middle if rising else -middle
    band = hysteresis * swing
    zone = np.where(signal > level + band, 1, np.where(signal < level - band, -1, 0))
    marked = np.flatnonzero(zone)
    zones = zone[marked]
    turns = np.flatnonzero((zones[:-1] == -1) & (zones[1:] == 1))

    times = []
    for turn in turns:
        first, last = marked[turn], marked[turn + 1]
        piece = signal[first:last + 1]
        below = np.flatnonzero(piece[:-1] < level)
        index = first + below[-1]
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(times)
