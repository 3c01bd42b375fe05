#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy

try:
    import matplotlib
except ImportError:
    sys.exit("plot_pulse: matplotlib is not installed (pip install -e .[plot])")

# run from a checkout without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from plaitpulse import mask, post, rawfile, spectrum  # noqa: E402
from plaitpulse.waveform import WaveformError, average, segment  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Draw the pad pulse and its spectrum against the indoor mask.")
    parser.add_argument("rawfile", nargs="?",
                        default=str(Path(os.environ.get("SIGNOFF_DIR") or ".") / "pulse.raw"))
    parser.add_argument("-o", "--output", default="pulse.png")
    parser.add_argument("--waveform", help="also write the pad pulse as csv (s, V)")
    parser.add_argument("--spectrum", help="also write the scaled spectrum and the mask as csv (Hz, dBm/MHz)")
    options = parser.parse_args()

    try:
        signals = rawfile.read_signals(options.rawfile, ["time", "trig", "pad"])
        start, edge, stop = post.last_pulse_window(signals)
        time, pad = segment(signals["time"], signals["pad"], start, stop)
        baseline = average(signals["time"], signals["pad"], start, edge)
        result = spectrum.mask_margin(time, pad, baseline)
    except (rawfile.RawFileError, WaveformError) as error:
        sys.exit(f"plot_pulse: {error}")

    if options.waveform:
        numpy.savetxt(options.waveform, numpy.column_stack([time - edge, pad - baseline]),
                      delimiter=",", header="time_s,pad_v", comments="")
    if options.spectrum:
        numpy.savetxt(options.spectrum,
                      numpy.column_stack([result.frequencies, result.level, mask.limit(result.frequencies)]),
                      delimiter=",", header="frequency_hz,level_dbm_mhz,mask_dbm_mhz", comments="")

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (waveform_axis, spectrum_axis) = pyplot.subplots(2, 1, figsize=(8, 8))
    waveform_axis.plot((time - edge) * 1e9, (pad - baseline) * 1e3)
    waveform_axis.set_xlabel("time after TRIG rising edge (ns)")
    waveform_axis.set_ylabel("PAD (mV)")
    waveform_axis.grid(True)

    frequency = result.frequencies
    spectrum_axis.plot(frequency / 1e9, result.level, label="pulse, band peak at -41.3 dBm/MHz")
    spectrum_axis.step(frequency / 1e9, mask.limit(frequency), where="pre", color="red", label="FCC indoor mask")
    spectrum_axis.plot([result.frequency / 1e9], [mask.limit(result.frequency) - result.margin], "kx",
              label=f"margin {result.margin:.1f} dB at {result.frequency / 1e9:.2f} GHz")
    spectrum_axis.set_xlim(0, 15)
    spectrum_axis.set_ylim(-120, -30)
    spectrum_axis.set_xlabel("frequency (GHz)")
    spectrum_axis.set_ylabel("EIRP (dBm/MHz)")
    spectrum_axis.grid(True)
    spectrum_axis.legend(loc="lower center")

    figure.tight_layout()
    figure.savefig(options.output, dpi=120)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
