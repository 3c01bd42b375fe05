from pathlib import Path

import numpy as np
import pytest

from plaitpulse import rawfile

CASES = Path(__file__).parent / "cases"
R = 1e3
C = 100e-15


def source(time):
    # PULSE(0 1 0.1n 20p 20p 0.2n 1n) of the rc deck
    return np.interp(time, [0.1e-9, 0.12e-9, 0.32e-9, 0.34e-9], [0, 1, 1, 0])


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient(name):
    plots = rawfile.read(CASES / name)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.names == ["time", "in", "out", "i(v1)"]
    assert not plot.complex
    time = plot["time"]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(0.5e-9)
    assert np.allclose(plot["V(IN)"], source(time), atol=1e-9)
    # the source current is the resistor current, flowing out of the + node
    assert np.allclose(plot["i(v1)"], -(plot["in"] - plot["out"]) / R, atol=1e-12)


def test_binary_and_ascii_agree():
    binary = rawfile.read(CASES / "rc_tran.raw")[0]
    text = rawfile.read(CASES / "rc_tran_ascii.raw")[0]
    for name in binary.names:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-24)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac(name):
    plot = rawfile.read(CASES / name)[0]
    assert plot.complex
    frequency = plot.scale
    assert not np.iscomplexobj(frequency)
    assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(1e11)
    expected = 1 / (1 + 2j * np.pi * frequency * R * C)
    assert np.allclose(plot["out"], expected, rtol=1e-9, atol=0)


def test_two_plots():
    transient, ac = rawfile.read(CASES / "rc_two_plots.raw")
    assert transient.name == "Transient Analysis" and not transient.complex
    assert ac.name == "AC Analysis" and ac.complex
    assert transient.names == ["time", "out"] and ac.names == ["frequency", "out"]
    assert rawfile.select([transient, ac], ["frequency", "out"]) is ac


def test_normalise():
    assert rawfile.normalise("V(Out)") == "out"
    assert rawfile.normalise(" TIME ") == "time"
    assert rawfile.normalise("i(v1)") == "i(v1)"


@pytest.mark.parametrize("name, message", [
    ("empty.raw", "empty"),
    ("truncated_binary.raw", "truncated"),
    ("truncated_ascii.raw", "truncated"),
    ("garbled_number.raw", "garbled"),
    ("garbled_header.raw", "garbled header"),
    ("missing.raw", "cannot read"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(CASES / name)


def test_trailing_garbage_fails(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes() + b"\x01\x02junk")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_header_only_fails(tmp_path):
    data = (CASES / "rc_tran.raw").read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(data[:data.index(b"Binary:\n") + 8])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_missing_signal():
    plot = rawfile.read(CASES / "rc_tran.raw")[0]
    with pytest.raises(rawfile.MissingSignalError, match="pad"):
        plot["pad"]
    with pytest.raises(rawfile.MissingSignalError, match="pad"):
        rawfile.read_signals(CASES / "rc_tran.raw", ["time", "out", "pad"])
