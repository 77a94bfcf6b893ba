# ==============================================================================
# test_search.py -- known-answer tests for the search's judgement
# ==============================================================================

import numpy as np
import pytest

from nevtal import search

# Trips at ss_cold on the model, Vpp at XOUT
RISE = 0.5710
FALL = 0.5588


# ------------------------------------------------------------------------------
# Synthetic sweeps
# ------------------------------------------------------------------------------

def gain(code):
    """XOUT per mA of motional current, rising with the code."""
    return 0.5 + 0.004 * code


def sweeps(steady, low=0.3e-3, high=2.5e-3):
    """sweep_of for a steady-amplitude curve, each code swept linearly over
    the same drive span, with a log of the calls."""
    calls = []

    def sweep_of(code, drive=None, level=None):
        calls.append((code, drive, level))
        drive_axis = np.linspace(low, high, 41)
        return search.CodeSweep(code, drive_axis, gain(code) * drive_axis * 1e3,
                                steady(code), steady(code) / gain(code) * 1e-3)

    return sweep_of, calls


def linear(slope):
    return lambda code: slope * code


# ------------------------------------------------------------------------------
# One code change
# ------------------------------------------------------------------------------

def test_step_dips_below_fall_then_rises():
    assert search.judge(True, 0.54, 0.80, RISE, FALL) == (False, True, "rise")


def test_step_stays_above_fall():
    assert search.judge(True, 0.62, 0.60, RISE, FALL) == (True, True, "")


def test_step_from_above_falls_to_low_steady():
    assert search.judge(True, 0.70, 0.45, RISE, FALL) == (True, False, "fall")


def test_rise_inside_band_stays_low():
    assert search.judge(False, 0.50, 0.565, RISE, FALL) == (False, False, "")


def test_step_up_past_rise():
    assert search.judge(False, 0.60, 0.62, RISE, FALL) == (True, True, "")


def test_trips_out_of_order():
    with pytest.raises(ValueError):
        search.judge(True, 0.6, 0.6, FALL, RISE)


# ------------------------------------------------------------------------------
# Whole search
# ------------------------------------------------------------------------------

def test_search_lowest_code_above_rise():
    sweep_of, _ = sweeps(linear(0.054))
    result = search.search(sweep_of, 0.645, 0.633)
    assert [step.code for step in result.steps] == [15, 7, 11, 13, 12]
    assert [step.kept for step in result.steps] == [True, False, False, True, True]
    assert result.searched == 12
    assert result.final == 12
    assert result.amp_lo


def test_bit_four_step_dips_below_fall():
    sweep_of, _ = sweeps(linear(0.0625))
    result = search.search(sweep_of, RISE, FALL)
    first = result.steps[0]
    assert first.code == 15
    assert first.step_pp == pytest.approx(RISE * gain(15) / gain(31))
    assert first.step_pp < FALL
    assert first.trip == "rise" and first.kept


def test_early_end_steps_from_the_fall():
    sweep_of, _ = sweeps(linear(0.0625))
    result = search.search(sweep_of, RISE, FALL)
    bit3, bit2 = result.steps[1], result.steps[2]
    assert (bit3.code, bit3.trip, bit3.kept) == (7, "fall", False)
    # bit 3 ended where code 7 met the fall, so code 11 starts from there
    assert bit2.step_pp == pytest.approx(FALL * gain(11) / gain(7))


def test_check_period_raises_code_inside_band():
    sweep_of, _ = sweeps(linear(0.0625))
    result = search.search(sweep_of, RISE, FALL)
    assert [step.code for step in result.steps] == [15, 7, 11, 9, 8, 9, 10]
    assert [step.stage for step in result.steps[-2:]] == ["frozen", "raise 1"]
    assert result.searched == 9
    assert result.final == 10
    assert result.amp_lo


def test_check_period_stops_after_two_raises():
    # codes 9 to 13 settle inside the band, so neither raise restores AMP_LO
    def steady(code):
        if code <= 8:
            return 0.06 * code
        return 0.565 if code <= 13 else 0.1 + 0.05 * code
    sweep_of, _ = sweeps(steady)
    result = search.search(sweep_of, RISE, FALL)
    raises = [step for step in result.steps if step.stage.startswith("raise")]
    assert len(raises) == 2
    assert result.searched == 11
    assert result.final == 13
    assert not result.amp_lo


def test_steps_ask_for_the_motional_current_before():
    sweep_of, calls = sweeps(linear(0.054))
    search.search(sweep_of, 0.645, 0.633)
    assert calls[0] == (31, None, 0.645)
    assert calls[1][0] == 15 and calls[1][1] == pytest.approx(0.645 / gain(31) * 1e-3)


# ------------------------------------------------------------------------------
# Garbled or missing sweeps
# ------------------------------------------------------------------------------

def test_sweep_not_covering_the_step_fails():
    def sweep_of(code, drive=None, level=None):
        axis = np.linspace(1.5e-3, 2.5e-3, 11)
        return search.CodeSweep(code, axis, gain(code) * axis * 1e3, 0.054 * code,
                                0.054 * code / gain(code) * 1e-3)
    with pytest.raises(ValueError, match="outside the sweep"):
        search.search(sweep_of, 0.645, 0.633)


def test_sweep_with_nan_fails():
    axis = np.linspace(1e-3, 2e-3, 5)
    xout = gain(12) * axis * 1e3
    xout[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        search.CodeSweep(12, axis, xout, 0.6, 1.1e-3)


def test_sweep_falling_with_drive_fails():
    axis = np.linspace(1e-3, 2e-3, 5)
    with pytest.raises(ValueError, match="does not rise"):
        search.CodeSweep(12, axis, axis[::-1] * 1e3, 0.6, 1.1e-3)


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        search.CodeSweep(12, np.array([]), np.array([]), 0.6, 1.1e-3)


def test_missing_steady_state_fails():
    axis = np.linspace(1e-3, 2e-3, 5)
    with pytest.raises(ValueError, match="steady_pp"):
        search.CodeSweep(12, axis, axis * 1e3, float("nan"), 1.1e-3)


def test_trial_without_steady_state_fails():
    def sweep_of(code, drive=None, level=None):
        axis = np.linspace(0.3e-3, 2.5e-3, 41)
        return search.CodeSweep(code, axis, gain(code) * axis * 1e3)
    with pytest.raises(ValueError, match="steady state"):
        search.search(sweep_of, 0.645, 0.633)


def test_small_dip_between_sweeps_is_kept():
    axis = np.array([1.0, 1.1, 1.1, 1.2]) * 1e-3
    xout = np.array([0.60, 0.66, 0.655, 0.72])
    sweep = search.CodeSweep(12, axis, xout, 0.65, 1.1e-3)
    assert sweep.drive_at(0.69) == pytest.approx(1.15e-3, rel=0.01)


def test_drive_estimate_beyond_either_end():
    axis = np.array([1.0, 1.5, 2.0]) * 1e-3
    sweep = search.CodeSweep(12, axis, np.array([0.60, 0.80, 0.96]))
    assert sweep.drive_estimate(0.30) == pytest.approx(0.5e-3)
    assert sweep.drive_estimate(1.20) == pytest.approx(2.5e-3)
