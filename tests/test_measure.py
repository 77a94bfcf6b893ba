# ==============================================================================
# test_measure.py -- known-answer tests for the waveform measurements
# ==============================================================================

import math

import numpy as np
import pytest

from nevtal import measure


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

F0 = 25e6


def jittered_time(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, int(2 * stop / mean_step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.r_[t[t < stop], stop]


def square(t, freq, duty, low=0.0, high=1.2, edge=0.2e-9):
    period = 1.0 / freq
    phase = np.mod(t, period)
    on = duty * period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - on) / edge, 0, 1)
    return low + (high - low) * (up - down)


def wrdata_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

TRAN_TEXT = """ time            v(xout)         i(vdd)
 0.00000000e+00  1.00000000e+00 -2.00000000e-05
 1.00000000e-09  1.50000000e+00 -3.00000000e-05
 3.00000000e-09  5.00000000e-01 -1.00000000e-05
"""

AC_TEXT = """ frequency       v(a)            v(a)            v(b)            v(b)
 1.00000000e+06  1.00000000e+00  2.00000000e+00  3.00000000e+00 -4.00000000e+00
 2.00000000e+06  5.00000000e+00  6.00000000e+00  7.00000000e+00 -8.00000000e+00
"""


def test_read_wrdata_columns(tmp_path):
    data = measure.read_wrdata(wrdata_file(tmp_path, TRAN_TEXT), ["v(xout)", "I(VDD)"])
    assert np.allclose(data["time"], [0, 1e-9, 3e-9], rtol=1e-9, atol=0)
    assert np.allclose(data["v(xout)"], [1.0, 1.5, 0.5])
    assert np.allclose(data["I(VDD)"], [-2e-5, -3e-5, -1e-5], rtol=1e-9, atol=0)


def test_read_wrdata_complex(tmp_path):
    data = measure.read_wrdata(wrdata_file(tmp_path, AC_TEXT), ["v(a)", "v(b)"])
    assert np.allclose(data["time"], [1e6, 2e6])
    assert np.allclose(data["v(a)"], [1 + 2j, 5 + 6j])
    assert np.allclose(data["v(b)"], [3 - 4j, 7 - 8j])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(xout)"])


def test_read_wrdata_missing_column(tmp_path):
    with pytest.raises(ValueError, match="no column"):
        measure.read_wrdata(wrdata_file(tmp_path, TRAN_TEXT), ["v(xin)"])


@pytest.mark.parametrize("text", [
    TRAN_TEXT.replace("1.50000000e+00", "1.5e+00x"),
    TRAN_TEXT.replace(" -3.00000000e-05", ""),
    TRAN_TEXT.replace("1.50000000e+00", "nan"),
    TRAN_TEXT.split("\n", 1)[1],
    TRAN_TEXT.split("\n", 1)[0] + "\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(wrdata_file(tmp_path, text), ["v(xout)"])


# ------------------------------------------------------------------------------
# fundamental and peak_to_peak
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.7, -2.0])
def test_fundamental_jittered_sine(phase):
    t = jittered_time(1.2e-6, 0.8e-9)
    x = 0.9 + 0.3 * np.cos(2 * np.pi * F0 * t + phase)
    x += 0.05 * np.cos(2 * np.pi * 3 * F0 * t)
    phasor = measure.fundamental(t, x, F0, 0.113e-6, 1.05e-6)
    assert abs(phasor) == pytest.approx(0.3, rel=0.005)
    assert np.angle(phasor) == pytest.approx(phase, abs=0.01)


def test_fundamental_sine_phase_sign():
    t = np.linspace(0, 1e-6, 20001)
    phasor = measure.fundamental(t, np.sin(2 * np.pi * F0 * t), F0, 0, 1e-6)
    assert abs(phasor) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_fundamental_rejects_short_window():
    t = np.linspace(0, 1e-6, 5001)
    x = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="shorter than one period"):
        measure.fundamental(t, x, F0, 0.5e-6, 0.5e-6 + 0.9 / F0)


@pytest.mark.parametrize("t, x, start, stop", [
    (np.linspace(0, 1e-6, 11), np.zeros(10), 0, 1e-6),
    (np.linspace(0, 1e-6, 11), np.r_[np.zeros(10), np.nan], 0, 1e-6),
    (np.r_[0, 2e-7, 1e-7, np.linspace(3e-7, 1e-6, 8)], np.zeros(11), 0, 1e-6),
    (np.array([]), np.array([]), 0, 1e-6),
    (np.linspace(0, 1e-6, 11), np.zeros(11), 0, 2e-6),
    (np.linspace(0, 1e-6, 11), np.zeros(11), 5e-7, 4e-7),
])
def test_fundamental_garbled(t, x, start, stop):
    with pytest.raises(ValueError):
        measure.fundamental(t, x, F0, start, stop)


def test_harmonics_known_mix():
    t = jittered_time(1.2e-6, 0.4e-9)
    x = (0.45 + 0.3 * np.cos(2 * np.pi * F0 * t + 0.7)
         + 0.03 * np.cos(2 * np.pi * 2 * F0 * t - 1.1)
         + 0.01 * np.cos(2 * np.pi * 3 * F0 * t + 2.0))
    mean, phasors = measure.harmonics(t, x, F0, 0.113e-6, 1.05e-6, 3)
    assert mean == pytest.approx(0.45, abs=1e-3)
    assert np.abs(phasors) == pytest.approx([0.3, 0.03, 0.01], rel=0.01, abs=2e-4)
    assert np.angle(phasors) == pytest.approx([0.7, -1.1, 2.0], abs=0.02)


def test_harmonics_garbled():
    t = np.linspace(0, 1e-6, 5001)
    x = np.cos(2 * np.pi * F0 * t)
    for count in (0, 2.5, None, True):
        with pytest.raises(ValueError):
            measure.harmonics(t, x, F0, 0, 1e-6, count)
    with pytest.raises(ValueError, match="shorter than one period"):
        measure.harmonics(t, x, F0, 0.5e-6, 0.5e-6 + 0.9 / F0, 3)
    with pytest.raises(ValueError):
        measure.harmonics(t, np.r_[x[:-1], np.nan], F0, 0, 1e-6, 3)


def test_unit_shape_and_crest():
    # A sine of 0.3 V peak spans 0.6 Vpp, so its unit shape is 0.5 peak
    shape = measure.unit_shape([0.3 * np.exp(1.2j)])
    assert shape[0] == pytest.approx(0.5 + 0j, abs=1e-9)
    assert measure.crest_ratio(shape) == pytest.approx(1.0, abs=1e-6)

    # cos + b cos 2: crest 1 + b above the mean, trough -1 + b, 2 Vpp
    for b in (0.1, -0.1):
        phasors = np.array([1.0, b]) * np.exp(1j * np.array([0.4, 0.8]))
        assert measure.crest_ratio(phasors) == pytest.approx(1 + b, abs=1e-6)
        shape = measure.unit_shape(phasors)
        assert np.angle(shape[0]) == pytest.approx(0.0, abs=1e-9)
        assert abs(shape[0]) == pytest.approx(0.5, rel=1e-6)
        assert shape[1] == pytest.approx(0.5 * b + 0j, abs=1e-9)


def test_unit_shape_garbled():
    for phasors in (None, [], [0.0, 0.1], [np.nan], [[1.0, 0.1]]):
        with pytest.raises(ValueError):
            measure.unit_shape(phasors)
        with pytest.raises(ValueError):
            measure.crest_ratio(phasors)


def test_peak_to_peak_window():
    t = jittered_time(1e-6, 0.5e-9)
    x = 1.65 + 0.3 * np.sin(2 * np.pi * F0 * t)
    x[t < 0.2e-6] += 1.0
    assert measure.peak_to_peak(t, x, 0.3e-6, 1e-6) == pytest.approx(0.6, rel=0.005)


def test_peak_to_peak_garbled():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, np.r_[np.zeros(10), np.inf], 0, 1e-6)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, np.zeros(11), 0.9e-6, 0.8e-6)


# ------------------------------------------------------------------------------
# crossings, frequency and duty_cycle
# ------------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, x, 0.25), [0.25, 2.25], atol=1e-12)
    assert np.allclose(measure.crossings(t, x, 0.25, rising=False), [1.75, 3.75], atol=1e-12)


def test_crossings_none_or_garbled():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.crossings(t, np.zeros(11), 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(12), 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], np.linspace(0, 1, 11), 0.5)


def test_frequency_sine():
    freq = 25.01e6
    t = jittered_time(1e-6, 0.5e-9)
    x = 0.6 + 0.3 * np.sin(2 * np.pi * freq * t + 0.3)
    assert measure.frequency(t, x, 0.6, 0.05e-6, 0.95e-6) == pytest.approx(freq, rel=1e-4)


def test_frequency_one_period_short():
    t = np.linspace(0, 1e-6, 10001)
    x = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="whole period"):
        measure.frequency(t, x, 0.0, 0.1e-6, 0.1e-6 + 0.8 / F0)


@pytest.mark.parametrize("duty", [0.30, 0.70])
def test_duty_cycle_both_ways(duty):
    t = jittered_time(1e-6, 0.05e-9)
    x = square(t, F0, duty)
    assert measure.duty_cycle(t, x, 0.6, 0.013e-6, 0.97e-6) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_garbled():
    t = np.linspace(0, 1e-6, 10001)
    x = square(t, F0, 0.5)
    with pytest.raises(ValueError, match="whole period"):
        measure.duty_cycle(t, x, 0.6, 0.1e-6, 0.1e-6 + 0.5 / F0)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.full_like(t, 1.2), 0.6, 0, 1e-6)
    x[5000] = np.nan
    with pytest.raises(ValueError):
        measure.duty_cycle(t, x, 0.6, 0, 1e-6)


# ------------------------------------------------------------------------------
# negative_resistance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("impedance, expected", [(-50 + 300j, 50.0), (50 + 300j, -50.0)])
def test_negative_resistance_sign(impedance, expected):
    current = 1e-3 * np.exp(0.4j)
    assert measure.negative_resistance(impedance * current, current) == pytest.approx(expected)


def test_negative_resistance_garbled():
    with pytest.raises(ValueError):
        measure.negative_resistance(1 + 1j, 0)
    with pytest.raises(ValueError):
        measure.negative_resistance(complex(np.nan, 0), 1)
    with pytest.raises(ValueError):
        measure.negative_resistance(None, 1)


# ------------------------------------------------------------------------------
# jitter_rms and sine_slope
# ------------------------------------------------------------------------------

def test_sine_slope():
    assert measure.sine_slope(0.5, F0) == pytest.approx(39.27e6, rel=1e-3)
    with pytest.raises(ValueError):
        measure.sine_slope(-0.5, F0)
    with pytest.raises(ValueError):
        measure.sine_slope(0.5, float("nan"))


def test_jitter_white_noise():
    density = 20e-9
    freq = np.logspace(6, 8, 401)
    slope = measure.sine_slope(0.5, F0)
    expected = density * math.sqrt(20e6 - 12e3) / slope
    jitter = measure.jitter_rms(freq, np.full_like(freq, density), slope)
    assert jitter == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("upper", [True, False])
def test_jitter_one_sideband(upper):
    density = 20e-9
    freq = np.sort(np.r_[np.logspace(6, 8, 401), F0 - 1e3, F0 + 1e3])
    noise = np.where(freq > F0 if upper else freq < F0, density, 0.0)
    slope = measure.sine_slope(0.5, F0)
    expected = density * math.sqrt(0.5 * (20e6 - 12e3)) / slope
    assert measure.jitter_rms(freq, noise, slope) == pytest.approx(expected, rel=1e-6, abs=0)


def test_jitter_garbled():
    freq = np.linspace(10e6, 50e6, 101)
    noise = np.full_like(freq, 1e-8)
    with pytest.raises(ValueError, match="does not cover"):
        measure.jitter_rms(freq, noise, 39e6)
    freq = np.linspace(1e6, 50e6, 101)
    with pytest.raises(ValueError):
        measure.jitter_rms(freq, noise[:-1], 39e6)
    with pytest.raises(ValueError):
        measure.jitter_rms(freq, noise, 0.0)
    noise[7] = np.nan
    with pytest.raises(ValueError):
        measure.jitter_rms(freq, noise, 39e6)


# ------------------------------------------------------------------------------
# Flags on a rising ramp
# ------------------------------------------------------------------------------

RAMP = np.linspace(0.40, 0.80, 9)
GLITCH = np.array([1, 1, 0, 0, 0, 1, 1, 1, 1], dtype=bool)


def test_settled_drops_start_glitch():
    keep = measure.settled(GLITCH)
    assert keep.tolist() == [False, False, True, True, True, True, True, True, True]
    assert measure.settled(np.ones(4, dtype=bool)).all()


def test_rise_level_after_glitch():
    assert measure.rise_level(RAMP, GLITCH) == pytest.approx(0.625)
    assert measure.rise_level(RAMP, np.zeros(9, dtype=bool)) is None
    assert measure.rise_level(RAMP, np.ones(9, dtype=bool)) is None


def test_fall_level_on_down_ramp():
    down = RAMP[::-1]
    flag = np.array([1, 1, 1, 1, 0, 0, 0, 0, 0], dtype=bool)
    assert measure.fall_level(down, flag) == pytest.approx(
        0.5 * (down[3] + down[4]))
    # a later chatter does not move the first fall
    flag[6] = True
    assert measure.fall_level(down, flag) == pytest.approx(
        0.5 * (down[3] + down[4]))
    assert measure.fall_level(down, np.ones(9, dtype=bool)) is None
    assert measure.fall_level(down, ~np.ones(9, dtype=bool)) is None
    with pytest.raises(ValueError):
        measure.fall_level(down[:-1], flag)
    with pytest.raises(ValueError):
        measure.fall_level(down, flag.astype(int))


SCHEDULE_TIMES = np.array([0.0, 10e-6, 20e-6])
SCHEDULE_LEVELS = np.array([0.70, 0.66, 0.60])


def stepped_flag(edges):
    """A 1.2 V flag that starts high and toggles at each edge time."""
    t = np.linspace(0, 20e-6, 2001)
    toggles = np.searchsorted(np.sort(edges), t, side="right")
    return t, np.where(toggles % 2 == 0, 1.2, 0.0)


def test_level_at_fall_on_schedule():
    t, flag = stepped_flag([15.005e-6])
    level = measure.level_at_fall(t, flag, 0.6, 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS)
    assert level == pytest.approx(0.63, abs=1e-4)


def test_level_at_fall_takes_first_after_start():
    # A fall before the start is left out, and so is a later chatter fall
    t, flag = stepped_flag([3.005e-6, 5.005e-6, 16.005e-6, 17.005e-6, 18.005e-6])
    level = measure.level_at_fall(t, flag, 0.6, 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS)
    assert level == pytest.approx(0.624, abs=1e-4)


def test_level_at_fall_none():
    t, flag = stepped_flag([])
    assert measure.level_at_fall(t, flag, 0.6, 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS) is None
    t, flag = stepped_flag([2.005e-6])
    assert measure.level_at_fall(t, flag, 0.6, 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS) is None


def test_level_at_fall_garbled():
    t, flag = stepped_flag([15.005e-6])
    with pytest.raises(ValueError):
        measure.level_at_fall(t, flag[:-1], 0.6, 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS)
    with pytest.raises(ValueError):
        measure.level_at_fall(t, flag, 0.6, 10e-6, SCHEDULE_TIMES[::-1], SCHEDULE_LEVELS)
    with pytest.raises(ValueError):
        measure.level_at_fall(t, flag, 0.6, 30e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS)
    with pytest.raises(ValueError):
        measure.level_at_fall(t, flag, float("nan"), 10e-6, SCHEDULE_TIMES, SCHEDULE_LEVELS)
    with pytest.raises(ValueError):
        measure.level_at_fall(t, flag, 0.6, 10e-6, None, SCHEDULE_LEVELS)


@pytest.mark.parametrize("level, expected", [(0.45, False), (0.52, False),
                                             (0.60, False), (0.66, True)])
def test_flag_state_both_sides(level, expected):
    keep = measure.settled(GLITCH)
    assert measure.flag_state(RAMP, GLITCH, keep, level) is expected


def test_flag_state_undecided():
    # Only high windows above the level say nothing about it
    flag = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1], dtype=bool)
    keep = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1], dtype=bool)
    assert measure.flag_state(RAMP, flag, keep, 0.50) is None


def test_flag_garbled():
    with pytest.raises(ValueError):
        measure.rise_level(RAMP[:-1], GLITCH)
    with pytest.raises(ValueError):
        measure.rise_level(RAMP, GLITCH.astype(float))
    with pytest.raises(ValueError):
        measure.flag_state(RAMP, GLITCH, None, 0.5)
    ramp = RAMP.copy()
    ramp[3] = np.nan
    with pytest.raises(ValueError):
        measure.rise_level(ramp, GLITCH)
