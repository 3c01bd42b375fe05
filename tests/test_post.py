import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import benchraw
from plaitpulse import post

ROOT = Path(__file__).resolve().parents[1]


def figures_of(text):
    result = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        result[name] = float(number)
    return result


def run(bench, folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench, *arguments])
    out, err = capsys.readouterr()
    return code, out, err


def test_pulse(tmp_path, monkeypatch, capsys):
    benchraw.write_raw(tmp_path / "pulse.raw", benchraw.pulse_bench())
    code, out, _ = run("pulse", tmp_path, monkeypatch, capsys)
    assert code == 0
    result = figures_of(out)
    names = ["fidelity", "pp_mv", "mask_margin_db", "mask_margin_ghz"]
    names += [f"amp_mv_s{index}" for index in range(1, 7)] + [f"fwhm_ps_s{index}" for index in range(1, 7)]
    names += ["gate_max_v", "odd_area_vps", "even_area_vps", "odd_even_pct"]
    assert sorted(result) == sorted(names)

    assert result["fidelity"] > 0.999
    assert result["pp_mv"] == pytest.approx(120.0, rel=1e-3)
    assert result["mask_margin_db"] == pytest.approx(5.16, abs=0.1)
    assert result["mask_margin_ghz"] == pytest.approx(10.6, abs=0.02)
    for index in range(6):
        assert result[f"amp_mv_s{index + 1}"] == pytest.approx(benchraw.GATE_AMPLITUDES[index] * 1e3)
        assert result[f"fwhm_ps_s{index + 1}"] == pytest.approx(benchraw.GATE_FWHM[index] / benchraw.PS)
    assert result["gate_max_v"] == pytest.approx(0.96)
    odd = 3 * benchraw.ODD_DEPTH * benchraw.DIP_BASE / 2 / benchraw.PS
    even = 3 * benchraw.EVEN_DEPTH * benchraw.DIP_BASE / 2 / benchraw.PS
    assert result["odd_area_vps"] == pytest.approx(odd, rel=1e-4)
    assert result["even_area_vps"] == pytest.approx(even, rel=1e-4)
    assert result["odd_even_pct"] == pytest.approx((odd - even) / (odd + even) * 100, rel=1e-3)


def test_pulse_loads_swapped(tmp_path, monkeypatch, capsys):
    vectors = benchraw.pulse_bench()
    vectors["la"], vectors["lb"] = vectors["lb"] - 0.1, vectors["la"] + 0.1
    benchraw.write_raw(tmp_path / "pulse.raw", vectors)
    result = figures_of(run("pulse", tmp_path, monkeypatch, capsys)[1])
    assert result["odd_even_pct"] == pytest.approx(-2.0408, rel=1e-3)


@pytest.mark.parametrize("target, worst, mean", [(70, -5.0, 0.4), (71, -6.0, -0.6)])
def test_spacing(tmp_path, monkeypatch, capsys, target, worst, mean):
    benchraw.write_raw(tmp_path / "spacing.raw", benchraw.spacing_bench())
    code, out, _ = run("spacing", tmp_path, monkeypatch, capsys, "--target-ps", str(target))
    assert code == 0
    result = figures_of(out)
    assert result["spacing_error_ps"] == pytest.approx(worst, abs=1e-3)
    assert result["spacing_mean_error_ps"] == pytest.approx(mean, abs=1e-3)
    for index, value in enumerate(benchraw.SPACINGS_PS, start=1):
        assert result[f"spacing_ps_{index}"] == pytest.approx(value, abs=1e-3)
    assert result["order_ok"] == 1


def test_spacing_target_from_bench(tmp_path, monkeypatch, capsys):
    vectors = benchraw.spacing_bench()
    vectors["tspace"] = np.full_like(vectors["time"], 71e-12)
    benchraw.write_raw(tmp_path / "spacing.raw", vectors)
    code, out, _ = run("spacing", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures_of(out)["spacing_mean_error_ps"] == pytest.approx(-0.6, abs=1e-3)


def test_spacing_without_target(tmp_path, monkeypatch, capsys):
    vectors = benchraw.spacing_bench()
    del vectors["tspace"]
    benchraw.write_raw(tmp_path / "spacing.raw", vectors)
    code, _, err = run("spacing", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "tspace" in err


def test_spacing_out_of_order(tmp_path, monkeypatch, capsys):
    vectors = benchraw.spacing_bench()
    vectors["s2"], vectors["s3"] = vectors["s3"], vectors["s2"]
    benchraw.write_raw(tmp_path / "spacing.raw", vectors)
    result = figures_of(run("spacing", tmp_path, monkeypatch, capsys)[1])
    assert result["order_ok"] == 0


@pytest.mark.parametrize("errors, worst", [
    (benchraw.STEP_ERRORS, -0.3),
    ([0, -0.1, 0.3, -0.2, 0, 0, 0.05, 0], 0.3),
])
def test_gainstep(tmp_path, monkeypatch, capsys, errors, worst):
    vectors, heights = benchraw.gainstep_bench(errors)
    benchraw.write_raw(tmp_path / "gainstep.raw", vectors)
    code, out, _ = run("gainstep", tmp_path, monkeypatch, capsys)
    assert code == 0
    result = figures_of(out)
    assert result["step_error_lsb"] == pytest.approx(worst, abs=0.005)
    assert result["lsb_mv"] == pytest.approx(benchraw.LSB_MV, rel=1e-3)
    for code, height in enumerate(heights):
        assert result[f"pp_mv_code{code}"] == pytest.approx(height, rel=1e-3)


def test_wake(tmp_path, monkeypatch, capsys):
    benchraw.write_raw(tmp_path / "wake.raw", benchraw.wake_bench())
    code, out, _ = run("wake", tmp_path, monkeypatch, capsys)
    assert code == 0
    result = figures_of(out)
    assert result["wake_ns"] == pytest.approx(benchraw.wake_expected_ns(), abs=0.005)
    assert result["late_pulses"] == benchraw.WAKE_LATE
    assert result["power_mw"] == pytest.approx(benchraw.POWER_MW, abs=0.01)


def test_wake_ready_after_bad_pulses(tmp_path, monkeypatch, capsys):
    # with READY past the two off-size pulses, none is late
    benchraw.write_raw(tmp_path / "wake.raw", benchraw.wake_bench(ready_at=21.0e-9))
    result = figures_of(run("wake", tmp_path, monkeypatch, capsys)[1])
    assert result["late_pulses"] == 0


def broken(folder, case):
    if case == "missing_signal":
        benchraw.write_raw(folder / "pulse.raw", benchraw.pulse_bench(drop=["g3"]))
    elif case == "truncated":
        benchraw.write_raw(folder / "pulse.raw", benchraw.pulse_bench())
        data = (folder / "pulse.raw").read_bytes()
        (folder / "pulse.raw").write_bytes(data[:-4000])
    elif case == "empty":
        (folder / "pulse.raw").write_bytes(b"")
    elif case == "garbled":
        (folder / "pulse.raw").write_bytes(np.random.default_rng(3).bytes(5000))
    elif case == "short_record":
        benchraw.write_raw(folder / "pulse.raw", benchraw.pulse_bench(stop=2.2e-9))
    elif case == "no_file":
        pass


@pytest.mark.parametrize("case, message", [
    ("missing_signal", "g3"), ("truncated", "truncated"), ("empty", "empty"),
    ("garbled", "garbled"), ("short_record", "outside the record"), ("no_file", "cannot read"),
])
def test_pulse_failures(tmp_path, monkeypatch, capsys, case, message):
    broken(tmp_path, case)
    code, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert message in err


def test_gainstep_edge_count(tmp_path, monkeypatch, capsys):
    vectors, _ = benchraw.gainstep_bench(edges=8)
    benchraw.write_raw(tmp_path / "gainstep.raw", vectors)
    code, out, err = run("gainstep", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "nine" in err


def test_wake_without_ready(tmp_path, monkeypatch, capsys):
    vectors = benchraw.wake_bench()
    vectors["ready"] = np.zeros_like(vectors["time"])
    benchraw.write_raw(tmp_path / "wake.raw", vectors)
    code, out, err = run("wake", tmp_path, monkeypatch, capsys)
    assert code != 0 and out == "" and "ready" in err


def command(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "plaitpulse.post", bench], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    benchraw.write_raw(tmp_path / "spacing.raw", benchraw.spacing_bench())
    good = command("spacing", tmp_path)
    assert good.returncode == 0, good.stderr
    assert figures_of(good.stdout)["order_ok"] == 1

    broken(tmp_path, "truncated")
    bad = command("pulse", tmp_path)
    assert bad.returncode != 0 and bad.stdout == "" and "truncated" in bad.stderr

    unknown = command("nobench", tmp_path)
    assert unknown.returncode != 0 and unknown.stdout == ""
