from dataclasses import dataclass

import numpy as np

from . import mask
from .waveform import WaveformError, check, uniform

STEP = 0.25e-12
RESOLUTION = 10e6
TOP = 40e9


def energy_spectrum(time, value, baseline=None, step=STEP, resolution=RESOLUTION):
    """Single-sided energy spectrum |X(f)|^2 of one pulse, in V^2 s^2, up to TOP."""
    time, value = check(time, value)
    if 1 / (2 * step) < TOP:
        raise WaveformError(f"resampling step {step:.3g} s does not reach {TOP:.3g} Hz")
    if baseline is None:
        baseline = value[0]
    _, samples = uniform(time, value - baseline, step)

    # zero padding sets the bin spacing
    length = max(samples.size, int(np.ceil(1 / (step * resolution))))
    length = 1 << (length - 1).bit_length()
    transform = np.fft.rfft(samples, length) * step
    frequency = np.fft.rfftfreq(length, step)
    keep = frequency <= TOP
    return frequency[keep], np.abs(transform[keep]) ** 2


def band_peak(frequency, energy, low=mask.BAND_LOW, high=mask.BAND_HIGH):
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if inside.size == 0:
        raise WaveformError("spectrum has no bin inside the band")
    index = inside[np.argmax(energy[inside])]
    return frequency[index], energy[index]


@dataclass
class MaskMargin:
    margin: float
    frequency: float
    peak_frequency: float
    frequencies: np.ndarray
    level: np.ndarray


def mask_margin(time, value, baseline=None, step=STEP, resolution=RESOLUTION):
    """Margin in dB to the indoor mask outside the band, with the in-band peak at the band limit."""
    frequency, energy = energy_spectrum(time, value, baseline, step, resolution)
    peak_frequency, peak = band_peak(frequency, energy)
    if peak <= 0:
        raise WaveformError("pulse has no energy inside the band")
    floor = peak * 1e-30
    level = mask.BAND_LIMIT + 10 * np.log10(np.maximum(energy, floor) / peak)

    outside = (frequency < mask.BAND_LOW) | (frequency > mask.BAND_HIGH)
    headroom = mask.limit(frequency[outside]) - level[outside]
    index = np.argmin(headroom)
    return MaskMargin(float(headroom[index]), float(frequency[outside][index]),
                      float(peak_frequency), frequency, level)
