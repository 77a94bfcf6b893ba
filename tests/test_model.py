# ==============================================================================
# test_model.py -- known-answer tests for the core-model bench
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model                                        # noqa: E402
from model import BenchError                        # noqa: E402


# ------------------------------------------------------------------------------
# echoed and admittance
# ------------------------------------------------------------------------------

LOG = """Circuit: model
vmid_in = 1.650000e+00
 xvmid = 9.0
vmid = 1.700000e+00
Note: no compatibility mode selected
"""


def echo_lines(prefix, y):
    z = np.linalg.inv(y)
    lines = []
    for a, row in zip("ab", z):
        for b, value in zip("ab", row):
            lines += [f"{prefix}{a}{b}_re = {value.real:.15e}",
                      f"{prefix}{a}{b}_im = {value.imag:.15e}"]
    return "\n".join(lines) + "\n"


# Non-reciprocal, so a transposed Z gives a different Y
WHOLE = np.array([[1e-6 + 1.8e-3j, -1e-6 - 0.4e-3j],
                  [20e-3 - 0.4e-3j, 50e-6 + 2.5e-3j]])
LOAD = np.array([[3.1e-3j, 0], [0, 3.3e-3j]])


def test_echoed_exact_name():
    assert model.echoed(LOG, "vmid") == 1.7
    assert model.echoed(LOG, "vmid_in") == 1.65


@pytest.mark.parametrize("text", [
    LOG.replace("vmid = 1.700000e+00", ""),
    LOG.replace("1.700000e+00", "1.7e+00x"),
    LOG.replace("1.700000e+00", ""),
    "",
])
def test_echoed_missing_or_garbled(text):
    with pytest.raises((BenchError, ValueError)):
        model.echoed(text, "vmid")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_echoed_not_finite(value):
    with pytest.raises((BenchError, ValueError)):
        model.echoed(LOG.replace("1.700000e+00", value), "vmid")


def test_admittance_known_matrix():
    log = LOG + echo_lines("z", WHOLE) + echo_lines("r", LOAD)
    assert np.allclose(model.admittance(log, "z"), WHOLE, rtol=1e-9, atol=0)
    assert np.allclose(model.admittance(log, "r"), LOAD, rtol=1e-9, atol=1e-15)


def test_admittance_missing_or_garbled():
    text = echo_lines("z", WHOLE)
    with pytest.raises(BenchError):
        model.admittance(text.replace("zba_im", "zbx_im"), "z")
    with pytest.raises(BenchError):
        model.admittance(text.replace("zab_re = ", "zab_re = x"), "z")
    with pytest.raises(BenchError):
        model.admittance(text, "r")


# ------------------------------------------------------------------------------
# frozen_time
# ------------------------------------------------------------------------------

T = np.arange(10.0)


def test_frozen_last_code_change():
    code = [31, 31, 31, 31, 16, 16, 24, 24, 24, 24]
    valid = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    assert model.frozen_time(T, code, valid) == 6.0


def test_frozen_last_valid_rise():
    code = [31, 31, 31, 16, 16, 16, 24, 24, 24, 24]
    valid = [0, 0, 1, 1, 1, 0, 0, 0, 1, 1]
    assert model.frozen_time(T, code, valid) == 8.0


def test_frozen_steady_and_low():
    assert model.frozen_time(T, np.full(10, 24), np.ones(10)) == 0.0
    assert model.frozen_time(T, np.full(10, 24), [1] * 9 + [0]) is None


@pytest.mark.parametrize("t, code, valid", [
    (T, np.zeros(9), np.ones(10)),
    (T, np.zeros(10), np.ones(11)),
    (T[:9], np.zeros(10), np.ones(10)),
    (T[:1], [0], [1]),
])
def test_frozen_garbled(t, code, valid):
    with pytest.raises(ValueError):
        model.frozen_time(t, code, valid)


# ------------------------------------------------------------------------------
# search_trials
# ------------------------------------------------------------------------------

def search_record(lengths, codes, valid_at_end=True):
    """A run sampled every clock cycle: 50 cycles of START at code 31, then
    one trial a length, VALID rising at the last boundary."""
    code = [31] * 50
    for length, value in zip(lengths, codes):
        code += [value] * length
    code += [codes[-1] if len(codes) == len(lengths) else code[-1]] * 30
    valid = [0] * (50 + sum(lengths)) + [1 if valid_at_end else 0] * 30
    t = np.arange(len(code)) * model.CLOCK
    return t, np.array(code), np.array(valid)


def test_trials_kept_and_set_again():
    waits = (40, 30, 30, 20, 20)
    # target 10: 15 kept, 7 set again (15 -> 11), 11 kept, 9 set again, 10 kept
    t, code, valid = search_record([40, 12, 30, 20, 20], [15, 7, 11, 9, 10])
    trials = model.search_trials(t, code, valid, waits=waits)
    assert [x["code"] for x in trials] == [15, 7, 11, 9, 10]
    assert [x["cycles"] for x in trials] == [40, 12, 30, 20, 20]
    assert [x["early"] for x in trials] == [False, True, False, False, False]
    assert [x["kept"] for x in trials] == [True, False, True, False, True]


def test_trials_without_valid():
    t, code, valid = search_record([40, 30], [15, 7], valid_at_end=False)
    assert model.search_trials(t, code, valid) is None


def test_trials_miscounted():
    t, code, valid = search_record([40, 30, 30, 20, 20, 5], [15, 7, 11, 9, 10, 12])
    with pytest.raises(ValueError, match="trials"):
        model.search_trials(t, code, valid)
    with pytest.raises(ValueError):
        model.search_trials(t[:-1], code, valid)


# ------------------------------------------------------------------------------
# window_parameters
# ------------------------------------------------------------------------------

def test_window_unseen_trips_out_of_reach():
    trips = {"swept_pp": 1.0, "lo_rise": 0.66, "lo_fall": None,
             "hi_rise": None, "hi_fall": None}
    window = model.window_parameters(trips, None)
    assert window["lo_fall"] == window["lo_rise"] < 0.66
    assert window["hi_rise"] == window["hi_fall"] == 10.0


def test_window_trips_follow_the_held_level():
    # with droop the held level, and so each referred trip, lies below the
    # crest; the order of the trips is kept
    trips = {"swept_pp": 1.0, "lo_rise": 0.66, "lo_fall": 0.64,
             "hi_rise": 0.82, "hi_fall": 0.80}
    steps = {"tattack": 0.3e-6, "droop": 30e3, "tfilter": 1e-6}
    window = model.window_parameters(trips, steps)
    assert window["lo_rise"] == pytest.approx(0.66 - 2 * 9e-3, abs=1e-5)
    assert window["lo_fall"] < window["lo_rise"] < window["hi_fall"] < window["hi_rise"]
