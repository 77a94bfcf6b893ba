# ==============================================================================
# test_startup_noise.py -- known-answer tests for the start-up bench
# ==============================================================================

import io
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import startup_noise as bench                       # noqa: E402
from startup_noise import BenchError                # noqa: E402


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

F0 = 25e6
STEP = 1e-9
VDDD = 1.2


def sine(t, amplitude, phase=0.7):
    return amplitude * np.sin(2 * np.pi * F0 * t + phase)


def calibration_run(stop):
    """Full code at 2 us, AMP_LO rising at 5, 8 and 13 us, a one-sample
    glitch and trial code 16 at 10 us, decision code 24 at 14 us."""
    index = np.arange(int(round(stop / STEP)))
    t = index * STEP
    code = np.select([index < 2000, index < 10000, index == 10000, index < 14000],
                     [0, 31, 27, 16], 24)
    amp_lo = (((index >= 5000) & (index < 6000)) | ((index >= 8000) & (index < 12000))
              | (index >= 13000))
    wave = {"time": t,
            bench.MOTIONAL: sine(t, 1e-6),
            "v(xout)": 1.65 + sine(t, 0.3),
            "v(amp_lo)": np.where(amp_lo, 1.19, 0.01)}
    for k in range(5):
        wave[f"v(c{k})"] = np.where((code >> k) & 1, 1.19, 0.01)
    return wave


def cut(wave, stop):
    keep = wave["time"] < stop
    return {name: values[keep] for name, values in wave.items()}


def raw_header(names, flags="real", count=None):
    listing = "".join(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}\n"
                      for k, name in enumerate(names))
    return (f"Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: {flags}\n"
            f"No. Variables: {len(names) if count is None else count}\n"
            f"No. Points: 0\nVariables:\n{listing}Binary:\n").encode()


def raw_points(wave):
    return np.column_stack(list(wave.values())).astype("<f8").tobytes()


# ------------------------------------------------------------------------------
# envelope
# ------------------------------------------------------------------------------

def test_envelope_constant_sine():
    t = np.arange(20500) * STEP
    middle, amplitude = bench.envelope(t, sine(t, 1.5e-6))
    assert middle.size == 20
    assert np.allclose(middle, np.arange(20) * 1e-6 + 499.5e-9, rtol=0, atol=1e-12)
    assert np.allclose(amplitude, 1.5e-6, rtol=1e-6, atol=0)


def test_envelope_keeps_last_of_repeated_time():
    t = np.arange(20500) * STEP
    x = sine(t, 1.5e-6)
    repeats = [1234, 7000, 15321]
    t = np.insert(t, repeats, t[repeats])
    x = np.insert(x, repeats, 1e-3)
    amplitude = bench.envelope(t, x)[1]
    assert amplitude.size == 20
    assert np.allclose(amplitude, 1.5e-6, rtol=1e-6, atol=0)


def test_envelope_too_short():
    t = np.arange(900) * STEP
    assert bench.envelope(t, sine(t, 1.0))[0].size == 0
    assert bench.envelope(t[:2], sine(t[:2], 1.0))[1].size == 0


# ------------------------------------------------------------------------------
# rising_edges and events
# ------------------------------------------------------------------------------

def test_rising_edges():
    t = np.arange(10.0)
    x = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1]) * VDDD
    assert bench.rising_edges(t, x, 0.5 * VDDD).tolist() == [2.0, 6.0, 8.0]
    assert bench.rising_edges(t, VDDD - x, 0.5 * VDDD).tolist() == [1.0, 4.0, 7.0]
    with pytest.raises(IndexError):
        bench.rising_edges(t, x[:-1], 0.5 * VDDD)
    with pytest.raises(IndexError):
        bench.rising_edges(t[:-1], x, 0.5 * VDDD)


def test_events_whole_search():
    found = bench.events(calibration_run(20e-6), VDDD)
    assert found["code_last"] == 24
    assert found["full"] == pytest.approx(2e-6)
    assert found["flag"] == pytest.approx(8e-6)
    assert found["trial"] == pytest.approx(10e-6)
    assert found["trial_code"] == 16
    assert found["decision"] == pytest.approx(14e-6)
    assert found["decision_code"] == 24


def test_events_before_trial():
    wave = calibration_run(20e-6)
    assert bench.events(cut(wave, 9e-6), VDDD) == pytest.approx(
        {"code_last": 31, "full": 2e-6, "flag": 8e-6})
    assert bench.events(cut(wave, 7e-6), VDDD) == pytest.approx(
        {"code_last": 31, "full": 2e-6})
    assert bench.events(cut(wave, 1.5e-6), VDDD) == {"code_last": 0}


def test_events_missing_bit():
    wave = calibration_run(20e-6)
    del wave["v(c3)"]
    with pytest.raises(KeyError):
        bench.events(wave, VDDD)


# ------------------------------------------------------------------------------
# growth
# ------------------------------------------------------------------------------

TAU = 90e-6


def test_growth_efold_time():
    t = np.arange(0, 1.05e-3, 2e-9)
    middle, amplitude = bench.envelope(t, sine(t, 1e-9 * np.exp(t / TAU)))
    flag = 1e-3
    slope, start, stop, spread, drift = bench.growth(middle, amplitude, flag)
    assert 1 / slope == pytest.approx(TAU, rel=1e-3)
    assert stop == pytest.approx(flag - TAU * math.log(10), abs=1e-6)
    assert start == pytest.approx(stop - 6 * TAU, abs=1e-6)
    assert spread < 1e-3
    assert abs(drift) < 1e-3


def test_growth_above_noise_floor():
    # The fit starts a decade above the floor when six e-folds would reach it
    middle = np.arange(1100) * 1e-6 + 0.5e-6
    amplitude = np.maximum(1e-9, 1e-10 * np.exp(middle / TAU))
    slope, start, stop = bench.growth(middle, amplitude, TAU * math.log(1e5))[:3]
    assert 1 / slope == pytest.approx(TAU, rel=1e-6)
    assert start == pytest.approx(TAU * math.log(1e2), abs=1e-6)
    assert stop == pytest.approx(TAU * math.log(1e4), abs=1e-6)


def test_growth_slowing():
    # Rate halves at 620 us, the middle of a fit from 260 to 980 us, so the
    # fitted rate is the mean of the two and the drift is -2/3
    middle = np.arange(1450) * 1e-6 + 0.5e-6
    knee = 620e-6
    log_amplitude = np.where(middle < knee, middle / TAU,
                             knee / TAU + (middle - knee) / (2 * TAU))
    flag = 980e-6 + 2 * TAU * math.log(10)
    slope, start, stop, _, drift = bench.growth(middle, 1e-9 * np.exp(log_amplitude), flag)
    assert 1 / slope == pytest.approx(4 * TAU / 3, rel=0.01)
    assert start == pytest.approx(260e-6, abs=1e-6)
    assert stop == pytest.approx(980e-6, abs=1e-6)
    assert drift == pytest.approx(-2 / 3, abs=0.02)


@pytest.mark.parametrize("tau, flag, match", [
    (TAU, 0.1e-6, "never reaches"),
    (math.inf, 0.9e-3, "e-folds"),
    (1.5e-6, 0.9e-3, "ten envelope windows"),
])
def test_growth_no_fit(tau, flag, match):
    middle = np.arange(1000) * 1e-6 + 0.5e-6
    amplitude = 1e-9 * np.exp(np.maximum(middle - 0.5e-3, 0) / tau)
    with pytest.raises(BenchError, match=match):
        bench.growth(middle, amplitude, flag)


def test_growth_empty():
    with pytest.raises(ValueError):
        bench.growth(np.empty(0), np.empty(0), 1e-3)


# ------------------------------------------------------------------------------
# Raw file and run folder
# ------------------------------------------------------------------------------

def test_raw_whole_points_only(tmp_path):
    wave = cut(calibration_run(20e-6), 12e-9)
    names = ["time", bench.MOTIONAL.upper()] + list(wave)[2:]
    points = raw_points(wave)
    width = 8 * len(names)
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_header(names) + points[:10 * width + width // 2])
    raw = bench.RawFile(path)
    raw.update()
    first = raw.wave()
    assert list(first) == list(wave)
    assert first["time"].size == 10
    assert np.array_equal(first["v(c4)"], wave["v(c4)"][:10])

    with path.open("ab") as handle:
        handle.write(points[10 * width + width // 2:])
    raw.update()
    for name, values in raw.wave().items():
        assert np.array_equal(values, wave[name])


def test_raw_missing(tmp_path):
    raw = bench.RawFile(tmp_path / "tran.raw")
    raw.update()
    with pytest.raises(BenchError, match="no data point"):
        raw.wave()
    (tmp_path / "tran.raw").write_bytes(raw_header(["time", "v(xout)"])[:-4])
    raw.update()
    with pytest.raises(BenchError, match="no data point"):
        raw.wave()


@pytest.mark.parametrize("header", [
    raw_header(["time", "v(xout)"], flags="complex"),
    raw_header(["time", "v(xout)"], count=3),
    raw_header(["v(xout)", "time"]),
    raw_header(["time", "v(xout)"]).replace(b"No. Variables", b"Variables count"),
])
def test_raw_garbled_header(tmp_path, header):
    path = tmp_path / "tran.raw"
    path.write_bytes(header + np.zeros(8, "<f8").tobytes())
    with pytest.raises(BenchError):
        bench.RawFile(path).update()


@pytest.mark.parametrize("name", ["time", "v(xout)"])
def test_raw_not_finite(tmp_path, name):
    wave = cut(calibration_run(20e-6), 100e-9)
    wave[name][40] = np.nan
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_header(list(wave)) + raw_points(wave))
    raw = bench.RawFile(path)
    raw.update()
    with pytest.raises(BenchError):
        raw.wave()


def test_header_vddd(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=3.3\n.param vddd=1.2\n")
    assert bench.header_vddd(path) == 1.2
    path.write_text(".param vdd=3.3\n")
    with pytest.raises(BenchError):
        bench.header_vddd(path)
    path.write_text(".param vddd=1.2v\n")
    with pytest.raises(ValueError):
        bench.header_vddd(path)
    with pytest.raises(OSError):
        bench.header_vddd(tmp_path / "absent.spice")


def run_folder(tmp_path, stop):
    wave = calibration_run(stop)
    (tmp_path / "tran.raw").write_bytes(raw_header(list(wave)) + raw_points(wave))
    (tmp_path / "header.spice").write_text(f".param vdd=3.3\n.param vddd={VDDD}\n")
    return bench.RawFile(tmp_path / "tran.raw")


def test_read_only(tmp_path, capsys):
    run_folder(tmp_path, 20e-6)
    assert bench.read_only(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"last_us": 19.999, "motional_ua_last": 1.0, "xout_pp_last": 0.6,
                "code_last": 24, "flag_reached": 1, "flag_ms": 0.008, "trial_ms": 0.01,
                "trial_code": 16, "decision_reached": 1, "decision_ms": 0.014,
                "decision_code": 24}
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, rel=0.005)


def test_read_only_missing(tmp_path):
    with pytest.raises(BenchError):
        bench.read_only(tmp_path)
    run_folder(tmp_path, 20e-6)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(OSError):
        bench.read_only(tmp_path)


# ------------------------------------------------------------------------------
# watch
# ------------------------------------------------------------------------------

class Simulator:
    """Stands in for the ngspice process: runs for some polls, then exits."""

    pid = 0

    def __init__(self, polls):
        self.polls = polls
        self.terminated = False

    def wait(self, timeout=None):
        if self.terminated or self.polls == 0:
            return 0
        self.polls -= 1
        raise subprocess.TimeoutExpired("ngspice", timeout)

    def terminate(self):
        self.terminated = True


@pytest.mark.parametrize("stop, ended", [(20e-6, True), (15e-6, False)])
def test_watch_ends_after_decision(tmp_path, monkeypatch, stop, ended):
    monkeypatch.setattr(bench, "cpu_seconds", lambda pid: 12.0)
    raw = run_folder(tmp_path, stop)
    simulator = Simulator(polls=1)
    progress = io.StringIO()
    assert bench.watch(simulator, raw, VDDD, progress) is ended
    assert simulator.terminated is ended
    assert "code 24  flag 8.00 us" in progress.getvalue()
