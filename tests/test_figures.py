import numpy as np
import pytest

from plaitpulse import figures
from plaitpulse.waveform import WaveformError, crossings

PS = 1e-12
NS = 1e-9


def uneven_time(count=2400):
    index = np.arange(count)
    return (index + 0.4 * np.sin(1.3 * index)) * PS


def test_fidelity_true_and_flipped():
    time = uneven_time()
    sigma = 42 * PS
    value = 0.2 + 1e-3 * sigma**5 * figures.gaussian_derivative(time - 1.1 * NS, sigma)
    fit = figures.fidelity(time, value, baseline=0.2)
    assert fit.fidelity > 0.999
    assert fit.sigma == pytest.approx(sigma, rel=0.01)
    assert fit.delay == pytest.approx(1.1 * NS, abs=1 * PS)

    flipped = figures.fidelity(time, 0.4 - value, baseline=0.2)
    assert flipped.fidelity < 0.85


def test_fidelity_of_other_shapes():
    time = uneven_time()
    sigma = 42 * PS
    x = (time - 1.1 * NS) / sigma
    # third-order Gaussian derivative, a different pulse
    third = -(x**3 - 3 * x) * np.exp(-x * x / 2)
    assert figures.fidelity(time, third).fidelity < 0.95
    with pytest.raises(WaveformError):
        figures.fidelity(time, np.zeros_like(time))


def test_template_sign():
    sigma = 10 * PS
    lobes = figures.gaussian_derivative(np.array([-3.2, -2.0, -0.7, 0.0, 0.7]) * sigma, sigma)
    assert lobes[0] > 0 and lobes[1] < 0 and lobes[2] > 0 and lobes[3] == 0 and lobes[4] < 0


def test_peak_to_peak():
    time = uneven_time()
    sigma = 42 * PS
    shape = figures.gaussian_derivative(time - 1.1 * NS, sigma)
    shape = 0.05 * shape / np.abs(shape).max()
    assert figures.peak_to_peak_mv(0.6 + shape) == pytest.approx(100.0, rel=1e-3)
    assert figures.peak_to_peak_mv(0.6 + shape / 2) == pytest.approx(50.0, rel=1e-3)


def trapezoid(time, start, rise, top, fall, base, height):
    points = [start, start + rise, start + rise + top, start + rise + top + fall]
    return base + np.interp(time, points, [0, height, height, 0])


@pytest.mark.parametrize("rise, fall", [(10 * PS, 30 * PS), (30 * PS, 10 * PS)])
def test_sub_pulse(rise, fall):
    time = uneven_time(400)
    value = trapezoid(time, 100 * PS, rise, 20 * PS, fall, 0.6, 0.35)
    shape = figures.sub_pulse(time, value, 0.6)
    assert shape.amplitude == pytest.approx(0.35)
    assert shape.rise == pytest.approx(100 * PS + rise / 2)
    assert shape.fall == pytest.approx(100 * PS + rise + 20 * PS + fall / 2)
    assert shape.fwhm == pytest.approx(20 * PS + (rise + fall) / 2)
    assert shape.centre == pytest.approx(100 * PS + (rise + 20 * PS + fall / 2 + rise / 2) / 2)


def test_sub_pulse_without_fall_fails():
    time = uneven_time(400)
    value = np.interp(time, [100 * PS, 120 * PS], [0.6, 0.95])
    with pytest.raises(WaveformError):
        figures.sub_pulse(time, value, 0.6)


def test_dip_area_and_imbalance():
    time = uneven_time(600)
    base = 0.9
    dip = np.interp(time, [100 * PS, 120 * PS, 140 * PS], [0, 0.05, 0])
    bump = np.interp(time, [300 * PS, 310 * PS, 320 * PS], [0, 0.2, 0])
    odd = figures.dip_area_vps(time, base - dip + bump, base)
    even = figures.dip_area_vps(time, base - dip / 2, base)
    assert odd == pytest.approx(1.0, rel=1e-3)
    assert even == pytest.approx(0.5, rel=1e-3)
    assert figures.imbalance_pct(odd, even) == pytest.approx(100 / 3, rel=1e-3)
    assert figures.imbalance_pct(even, odd) == pytest.approx(-100 / 3, rel=1e-3)
    with pytest.raises(WaveformError):
        figures.imbalance_pct(0.0, 0.0)


def test_dip_area_crossing_between_samples():
    # one straddling segment: depth +1 to -1 over 2 ps leaves a 1 ps triangle
    assert figures.dip_area_vps([0, 2 * PS], [0.0, 2.0], 1.0) == pytest.approx(0.5)
    assert figures.dip_area_vps([0, 2 * PS], [2.0, 0.0], 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0),
])
def test_signed_worst(values, worst):
    assert figures.signed_worst(values) == worst


@pytest.mark.parametrize("spacings, worst", [
    ([71, 74, 65, 70, 72], -5.0), ([71, 66, 75, 70, 72], 5.0),
])
def test_spacing(spacings, worst):
    centres = np.concatenate(([0.0], np.cumsum(spacings)))
    result = figures.spacing(centres, 70.0)
    assert np.allclose(result.spacings, spacings, rtol=0, atol=1e-9)
    assert result.worst == worst
    assert result.mean == pytest.approx(np.mean(spacings) - 70.0)
    assert result.order_ok == 1


def test_spacing_order():
    centres = np.array([0.0, 140.0, 70.0, 210.0, 280.0, 350.0])
    assert figures.spacing(centres, 70.0).order_ok == 0
    with pytest.raises(WaveformError):
        figures.spacing(centres[:5], 70.0)


@pytest.mark.parametrize("errors, worst", [
    ([0, 0.1, -0.3, 0.2, 0, 0, 0.05, 0], -0.3),
    ([0, 0.1, 0.3, -0.2, 0, 0, 0.05, 0], 0.3),
])
def test_gain_step(errors, worst):
    values = [5.0 + 12.0 * (code + error) for code, error in enumerate(errors)]
    result = figures.gain_step(values)
    assert result.lsb == pytest.approx(12.0)
    assert result.worst == pytest.approx(worst)
    assert np.allclose(result.errors, errors, rtol=0, atol=1e-9)


def test_gain_step_ignores_end_codes_and_rejects_bad_input():
    # an end point off its own line cannot happen, so only codes 1 to 6 are judged
    values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert figures.gain_step(values).worst == 0.0
    with pytest.raises(WaveformError):
        figures.gain_step(values[:7])
    with pytest.raises(WaveformError):
        figures.gain_step([1.0] * 8)


def test_crossings_with_hysteresis():
    time = np.arange(0, 1001) * PS
    points = np.array([0, 100, 110, 300, 310, 500, 510, 700, 710, 1000]) * PS
    levels = np.interp(time, points, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    # a glitch that stays inside the hysteresis band is not an edge
    levels += np.interp(time, np.array([800, 805, 810]) * PS, [0, 0.5, 0])
    assert np.allclose(crossings(time, levels), np.array([105, 505]) * PS, rtol=0, atol=1e-16)
    assert np.allclose(crossings(time, levels, rising=False), np.array([305, 705]) * PS, rtol=0, atol=1e-16)


def test_average_power_whole_periods():
    time = np.linspace(0, 20 * NS, 20001)
    edges = np.arange(1, 10) * 2 * NS + 0.3 * NS
    current = 10e-3 + 3e-3 * np.sin(2 * np.pi * time / (2 * NS))
    supplies = [(np.full_like(time, 1.2), current), (np.full_like(time, 1.1), np.full_like(time, 1e-3))]
    assert figures.average_power_mw(time, supplies, edges, 4) == pytest.approx(13.1, abs=1e-3)
    with pytest.raises(WaveformError):
        figures.average_power_mw(time, supplies, edges, 9)


def test_crossing_of_curved_edge():
    time = np.arange(0, 401) * PS
    tau = 20 * PS
    value = 1.2 * (1 - np.exp(-np.clip(time - 100 * PS, 0, None) / tau))
    # the edge reaches mid-level at tau ln 2; linear interpolation over 1 ps is within 0.01 ps
    assert crossings(time, value)[0] == pytest.approx(100 * PS + tau * np.log(2), abs=0.01 * PS)
