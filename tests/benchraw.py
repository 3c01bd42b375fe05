import numpy as np

from plaitpulse.figures import gaussian_derivative

PS = 1e-12
NS = 1e-9
SIGMA = 55 * PS
EDGE = 30 * PS


def write_raw(path, vectors, plotname="Transient Analysis"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = {"time": "time"}
    lines = ["Title: synthetic bench", "Date: Mon Dec 21 00:00:00  2026", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i") else "voltage")
        written = name if name == "time" or kind == "current" else f"v({name})"
        lines.append(f"\t{index}\t{written}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(table.tobytes())


def grid(stop, breaks=()):
    """About 1 ps steps, slightly uneven, with every breakpoint included."""
    count = int(stop / PS) + 1
    index = np.arange(count)
    time = (index + 0.3 * np.sin(index)) * PS
    time = time[(time >= 0) & (time <= stop)]
    return np.union1d(time, np.asarray(breaks, dtype=float))


def trapezoid(time, start, rise, top, fall, height):
    points = [start, start + rise, start + rise + top, start + rise + top + fall]
    return np.interp(time, points, [0, height, height, 0]), points


def square_train(rises, width, high):
    """Breakpoints and levels of a train of square pulses with EDGE transitions."""
    points, levels = [0.0], [0.0]
    for rise in rises:
        points += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        levels += [0, high, high, 0]
    return np.array(points), np.array(levels)


def pulse_shape(time, centre, height):
    """Fifth-order Gaussian derivative scaled to a peak of height, so peak to peak 2 height."""
    peak = np.max(np.abs(gaussian_derivative(np.linspace(-4, 4, 80001) * SIGMA, SIGMA)))
    return height * gaussian_derivative(time - centre, SIGMA) / peak


def trig_vector(time, rises, width=210 * PS, high=1.2):
    points, levels = square_train(rises, width, high)
    return np.interp(time, points, levels), points


# pulse bench: last trig edge at 1 ns (mid-level at 1.015 ns)
PULSE_EDGE = 1.0 * NS + EDGE / 2
GATE_AMPLITUDES = [0.30 + 0.01 * index for index in range(1, 7)]
GATE_FWHM = [(36 + 2 * index) * PS for index in range(1, 7)]
ODD_DEPTH = 0.05
EVEN_DEPTH = 0.048
DIP_BASE = 40 * PS


def pulse_bench(stop=3.0 * NS, drop=()):
    rises = [0.2 * NS, 1.0 * NS]
    breaks = list(square_train(rises, 210 * PS, 1.2)[0])
    vectors = {}
    starts = [PULSE_EDGE + 0.2 * NS + index * 70 * PS for index in range(6)]

    # gates: rise 20 ps and fall 30 ps, so the half-maximum width is top + 25 ps
    gate_points = []
    for start, fwhm in zip(starts, GATE_FWHM):
        top = fwhm - 25 * PS
        gate_points.append((start, top))
        breaks += [start, start + 20 * PS, start + 20 * PS + top, start + 50 * PS + top]
    dips = []
    for index, start in enumerate(starts):
        dips.append((start, ODD_DEPTH if index % 2 == 0 else EVEN_DEPTH, index % 2))
        breaks += [start, start + DIP_BASE / 2, start + DIP_BASE]
    bump = starts[-1] + 150 * PS
    breaks += [bump, bump + 20 * PS, bump + 40 * PS]

    time = grid(stop, [point for point in breaks if point <= stop])
    vectors["time"] = time
    vectors["trig"], _ = trig_vector(time, rises)
    vectors["pad"] = 0.3 + pulse_shape(time, PULSE_EDGE + 0.5 * NS, 0.06)
    for index, ((start, top), amplitude) in enumerate(zip(gate_points, GATE_AMPLITUDES), start=1):
        vectors[f"g{index}"] = 0.6 + trapezoid(time, start, 20 * PS, top, 30 * PS, amplitude)[0]
    for name, parity in (("la", 0), ("lb", 1)):
        level = np.full_like(time, 0.9)
        for start, depth, which in dips:
            if which == parity:
                level -= np.interp(time, [start, start + DIP_BASE / 2, start + DIP_BASE], [0, depth, 0])
        vectors[name] = level
    # an overshoot above the baseline, which must not count as area
    vectors["la"] = vectors["la"] + np.interp(time, [bump, bump + 20 * PS, bump + 40 * PS], [0, 0.03, 0])
    for name in drop:
        del vectors[name]
    return vectors


# spacing bench: centre-to-centre spacings in ps
SPACINGS_PS = [71, 74, 65, 70, 72]


def spacing_bench(spacings=SPACINGS_PS):
    rises = [0.2 * NS, 1.0 * NS]
    centres = PULSE_EDGE + 0.15 * NS + np.concatenate(([0], np.cumsum(spacings))) * PS
    # rise 15 ps and fall 25 ps around a 20 ps top, centred by the half-maximum points
    starts = centres - 27.5 * PS
    breaks = list(square_train(rises, 210 * PS, 1.2)[0])
    for start in starts:
        breaks += [start, start + 15 * PS, start + 35 * PS, start + 60 * PS]
    time = grid(3.0 * NS, breaks)
    vectors = {"time": time, "trig": trig_vector(time, rises)[0]}
    for index, start in enumerate(starts, start=1):
        vectors[f"s{index}"] = trapezoid(time, start, 15 * PS, 20 * PS, 25 * PS, 1.2)[0]
    vectors["tspace"] = np.full_like(time, 70 * PS)
    return vectors


# gainstep bench: warm-up edge and codes 0..7, 2 ns apart
STEP_ERRORS = [0, 0.1, -0.3, 0.2, 0, 0, 0.05, 0]
LSB_MV = 14.0


def gainstep_bench(errors=STEP_ERRORS, edges=9):
    rises = [0.5 * NS + 2 * NS * index for index in range(edges)]
    heights = [10.0 + LSB_MV * (code + error) for code, error in enumerate(errors)]
    time = grid(rises[-1] + 2.5 * NS, square_train(rises, 210 * PS, 1.2)[0])
    pad = np.zeros_like(time)
    for rise, height in zip(rises, [heights[0]] + heights):
        pad += pulse_shape(time, rise + 0.3 * NS, height / 2e3)
    return {"time": time, "trig": trig_vector(time, rises)[0], "pad": pad}, heights


# wake bench: trig every 2 ns, pd falls at 3 ns, ready rises at 15 ns
WAKE_SCALES = [0, 0, 0.2, 0.5, 0.8, 0.9, 0.97, 0.99, 1.0, 0.93, 1.06] + [1.0] * 9
WAKE_RELEASE = 3.0 * NS + EDGE / 2
WAKE_GOOD = 6
WAKE_LATE = 2
POWER_MW = 1.2 * 12.0


def wake_bench(ready_at=15.0 * NS):
    rises = [0.5 * NS + 2 * NS * index for index in range(len(WAKE_SCALES))]
    breaks = list(square_train(rises, 210 * PS, 1.2)[0])
    breaks += [3.0 * NS, 3.0 * NS + EDGE, ready_at, ready_at + EDGE]
    time = grid(rises[-1] + 2.5 * NS, breaks)
    pad = np.zeros_like(time)
    for rise, scale in zip(rises, WAKE_SCALES):
        pad += pulse_shape(time, rise + EDGE / 2 + 0.3 * NS, 0.06 * scale)
    return {
        "time": time,
        "trig": trig_vector(time, rises)[0],
        "pad": pad,
        "pd": np.interp(time, [3.0 * NS, 3.0 * NS + EDGE], [1.2, 0]),
        "ready": np.interp(time, [ready_at, ready_at + EDGE], [0, 1.2]),
        "vdda": np.full_like(time, 1.2),
        "vddd": np.full_like(time, 1.2),
        "i_vdda": 10e-3 + 3e-3 * np.sin(2 * np.pi * time / (2 * NS)),
        "i_vddd": np.full_like(time, 2e-3),
    }


def wake_expected_ns():
    rise = 0.5 * NS + 2 * NS * WAKE_GOOD
    return (rise + EDGE / 2 + 0.3 * NS - WAKE_RELEASE) / NS
