import numpy as np
import pytest

from plaitpulse import mask, spectrum
from plaitpulse.figures import gaussian_derivative
from plaitpulse.waveform import WaveformError

PS = 1e-12


def uneven_pulse(sigma, stretch=1.0):
    index = np.arange(2200)
    time = (index + 0.4 * np.sin(1.7 * index)) * PS * stretch
    return time, 0.05 + 1e-3 * (sigma**5) * gaussian_derivative(time - time[-1] / 2, sigma)


def test_peak_frequency():
    sigma = 50 * PS
    time, value = uneven_pulse(sigma)
    frequency, energy = spectrum.energy_spectrum(time, value, baseline=0.05)
    assert frequency[1] - frequency[0] <= 10e6
    assert frequency[-1] <= 40e9 and frequency[-1] > 39.9e9
    peak, _ = spectrum.band_peak(frequency, energy)
    assert peak == pytest.approx(np.sqrt(5) / (2 * np.pi * sigma), rel=0.01)


def test_energy_scale():
    # 1 mV/ps^5-scaled pulse, so |X(f)| is known in absolute units
    sigma = 50 * PS
    time, value = uneven_pulse(sigma)
    frequency, energy = spectrum.energy_spectrum(time, value, baseline=0.05)
    pick = np.searchsorted(frequency, [2e9, 7e9, 12e9])
    omega = 2 * np.pi * frequency[pick]
    expected = 1e-3 * sigma**5 * omega**5 * sigma * np.sqrt(2 * np.pi) * np.exp(-(omega * sigma) ** 2 / 2)
    assert np.allclose(np.sqrt(energy[pick]), expected, rtol=0.01, atol=0)


def test_margin_of_centred_pulse():
    sigma = 55 * PS
    time, value = uneven_pulse(sigma)
    result = spectrum.mask_margin(time, value, baseline=0.05)

    frequency = np.arange(0, 40e9, 1e6)
    omega = 2 * np.pi * frequency
    level = 10 * np.log10(omega**10 * np.exp(-(omega * sigma) ** 2) + 1e-300)
    band = (frequency >= mask.BAND_LOW) & (frequency <= mask.BAND_HIGH)
    level = level - level[band].max() + mask.BAND_LIMIT
    outside = ~band
    headroom = mask.limit(frequency[outside]) - level[outside]
    assert result.margin == pytest.approx(headroom.min(), abs=0.1)
    assert result.frequency == pytest.approx(frequency[outside][np.argmin(headroom)], abs=20e6)
    assert result.margin > 4


def test_pulse_slid_into_low_band_fails():
    # three times slower, the spectrum moves down into the 0.96 to 1.61 GHz segment
    time, value = uneven_pulse(165 * PS, stretch=3.0)
    result = spectrum.mask_margin(time, value, baseline=0.05)
    assert result.margin < -20
    assert 0.96e9 < result.frequency <= 1.61e9


def test_baseline_defaults_to_first_sample():
    time, value = uneven_pulse(55 * PS)
    assert spectrum.mask_margin(time, value).margin == pytest.approx(
        spectrum.mask_margin(time, value, baseline=0.05).margin, abs=1e-6)
    # a baseline left in is a step at both window ends, and floods the low band
    assert spectrum.mask_margin(time, value, baseline=0.0).margin < -20


def test_coarse_step_rejected():
    time, value = uneven_pulse(55 * PS)
    with pytest.raises(WaveformError):
        spectrum.energy_spectrum(time, value, step=20 * PS)
