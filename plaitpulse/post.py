import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import figures, rawfile, spectrum
from .waveform import WaveformError, average, crossings, segment

BEFORE = 0.2e-9
AFTER = 1.8e-9
GATES = [f"g{index}" for index in range(1, 7)]
OUTPUTS = [f"s{index}" for index in range(1, 7)]


def last_pulse_window(signals):
    edges = crossings(signals["time"], signals["trig"], rising=True, name="trig")
    if edges.size == 0:
        raise WaveformError("trig has no rising edge")
    edge = edges[-1]
    return edge - BEFORE, edge, edge + AFTER


def pulse(signals, options):
    time = signals["time"]
    start, edge, stop = last_pulse_window(signals)

    def piece(name):
        piece_time, value = segment(time, signals[name], start, stop)
        return piece_time, value, average(time, signals[name], start, edge)

    results = {}
    pad_time, pad, pad_base = piece("pad")
    results["fidelity"] = figures.fidelity(pad_time, pad, pad_base).fidelity
    results["pp_mv"] = figures.peak_to_peak_mv(pad)
    margin = spectrum.mask_margin(pad_time, pad, pad_base)
    results["mask_margin_db"] = margin.margin
    results["mask_margin_ghz"] = margin.frequency / 1e9

    tops = []
    for index, gate in enumerate(GATES, start=1):
        gate_time, value, base = piece(gate)
        shape = figures.sub_pulse(gate_time, value, base)
        results[f"amp_mv_s{index}"] = shape.amplitude * 1e3
        results[f"fwhm_ps_s{index}"] = shape.fwhm * 1e12
        tops.append(value.max())
    results["gate_max_v"] = max(tops)

    odd = figures.dip_area_vps(*piece("la"))
    even = figures.dip_area_vps(*piece("lb"))
    results["odd_area_vps"] = odd
    results["even_area_vps"] = even
    results["odd_even_pct"] = figures.imbalance_pct(odd, even)
    return results


def gainstep(signals, options):
    time = signals["time"]
    edges = crossings(time, signals["trig"], rising=True, name="trig")
    if edges.size != 9:
        raise WaveformError(f"expected nine rising edges of trig (warm-up and codes 0 to 7), found {edges.size}")

    # the first edge is the warm-up pulse
    windows = figures.edge_windows(edges, time[-1])[1:]
    heights, _ = figures.window_pulses(time, signals["pad"], windows)
    step = figures.gain_step(heights)
    results = {"step_error_lsb": step.worst, "lsb_mv": step.lsb}
    for code, height in enumerate(heights):
        results[f"pp_mv_code{code}"] = height
    return results


def spacing(signals, options):
    time = signals["time"]
    start, edge, stop = last_pulse_window(signals)
    centres = []
    for name in OUTPUTS:
        piece_time, value = segment(time, signals[name], start, stop)
        base = average(time, signals[name], start, edge)
        centres.append(figures.sub_pulse(piece_time, value, base).centre)

    target = options.target_ps
    if target is None:
        target = float(signals["tspace"][0]) * 1e12
    result = figures.spacing(np.array(centres) * 1e12, target)
    results = {"spacing_error_ps": result.worst, "spacing_mean_error_ps": result.mean}
    for index, value in enumerate(result.spacings, start=1):
        results[f"spacing_ps_{index}"] = value
    results["order_ok"] = result.order_ok
    return results


def wake(signals, options):
    time = signals["time"]
    result = figures.wake(time, signals["pad"], signals["trig"], signals["pd"], signals["ready"])
    edges = crossings(time, signals["trig"], rising=True, name="trig")
    supplies = [(signals["vdda"], signals["i_vdda"]), (signals["vddd"], signals["i_vddd"])]
    power = figures.average_power_mw(time, supplies, edges, options.periods)
    return {"wake_ns": result.wake_ns, "late_pulses": result.late_pulses, "power_mw": power}


BENCHES = {
    "pulse": (pulse, ["pad", *GATES, "la", "lb"]),
    "gainstep": (gainstep, ["pad"]),
    "spacing": (spacing, OUTPUTS),
    "wake": (wake, ["pad", "pd", "ready", "vdda", "vddd", "i_vdda", "i_vddd"]),
}


def evaluate(bench, path, options):
    analysis, names = BENCHES[bench]
    if bench == "spacing" and options.target_ps is None:
        names = [*names, "tspace"]
    signals = rawfile.read_signals(path, ["time", "trig", *names])
    for name, vector in signals.items():
        if np.iscomplexobj(vector):
            raise WaveformError(f"vector '{name}' is complex, a transient plot is needed")
    results = analysis(signals, options)
    for name, value in results.items():
        if not math.isfinite(value):
            raise WaveformError(f"figure {name} is not finite")
    return results


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plaitpulse.post",
                                     description="Print a bench's figures from its rawfile.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--target-ps", type=float, default=None,
                        help="sub-pulse spacing target for the spacing bench "
                             "(default: the bench's vector tspace)")
    parser.add_argument("--periods", type=int, default=4,
                        help="trigger periods averaged for power in the wake bench (default 4)")
    options = parser.parse_args(argv)
    if options.periods < 1:
        parser.error("--periods must be at least 1")

    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / f"{options.bench}.raw"
    try:
        results = evaluate(options.bench, path, options)
    except (rawfile.RawFileError, WaveformError) as error:
        print(f"post {options.bench}: {error}", file=sys.stderr)
        return 1

    # every figure is known before any is printed
    print("\n".join(format_figure(name, value) for name, value in results.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
