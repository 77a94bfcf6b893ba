# ==============================================================================
# test_corefit.py -- known-answer tests for the core and window model fits
# ==============================================================================

import math

import numpy as np
import pytest

from nevtal import corefit

OMEGA = corefit.OMEGA


# ------------------------------------------------------------------------------
# describing and core_gain
# ------------------------------------------------------------------------------

def test_describing_small_signal():
    assert corefit.describing(1e-9)[0] == 1.0
    assert corefit.describing(0.1)[0] == pytest.approx(1 - 0.1**2 / 4 + 0.1**4 / 12, abs=1e-7)


@pytest.mark.parametrize("x", [200.0, 1000.0])
def test_describing_hard_limit(x):
    assert corefit.describing(x)[0] == pytest.approx(4 / (math.pi * x), rel=1e-3)


def test_describing_against_integral():
    theta = np.linspace(0, 2 * np.pi, 200001)
    expected = np.trapezoid(np.tanh(1.5 * np.sin(theta)) * np.sin(theta), theta) / (1.5 * np.pi)
    assert corefit.describing(1.5)[0] == pytest.approx(expected, abs=1e-7)


def test_describing_falls():
    values = corefit.describing(np.logspace(-2, 3, 300))
    assert np.all(np.diff(values) < 0)


def test_gain_tanh_alone():
    amplitude = np.array([0.01, 0.2, 0.5])
    gain = corefit.core_gain(4e-3, 200e-6, amplitude)
    assert gain == pytest.approx(4e-3 * corefit.describing(4e-3 * amplitude / 200e-6), rel=1e-9)


def test_gain_headroom_far_away():
    amplitude = np.array([0.1, 0.3])
    far = corefit.core_gain(4e-3, 200e-6, amplitude, -amplitude, 50.0, 0.1)
    assert far == pytest.approx(corefit.core_gain(4e-3, 200e-6, amplitude), rel=1e-9)


def test_gain_against_integral():
    # XIN 0.3 cos, XOUT 0.35 in antiphase and 20 degrees late, headroom 0.4
    swing = 0.35 * np.exp(1j * math.radians(200))
    theta = np.linspace(0, 2 * np.pi, 400001)
    vout = np.real(swing * np.exp(1j * theta))
    current = 3e-4 * np.tanh(5e-3 * 0.3 * np.cos(theta) / 3e-4) * np.tanh((0.4 + vout) / 0.1)
    expected = np.trapezoid(current * np.cos(theta), theta) / (np.pi * 0.3)
    assert corefit.core_gain(5e-3, 3e-4, 0.3, swing, 0.4, 0.1)[0] == pytest.approx(expected, rel=1e-6)


def test_gain_falls_as_the_trough_nears_vss():
    # the in-phase current falls once the swing passes the headroom
    amplitude = np.array([0.2, 0.4, 0.6])
    with_clip = corefit.core_gain(5e-3, 3e-4, amplitude, -amplitude, 0.4, 0.1) * amplitude
    alone = corefit.core_gain(5e-3, 3e-4, amplitude) * amplitude
    assert with_clip[0] == pytest.approx(alone[0], rel=0.05)
    assert with_clip[2] < with_clip[1] < alone[1]


@pytest.mark.parametrize("args", [
    (4e-3, 2e-4, [0.1, -0.1]),
    (4e-3, 2e-4, [0.1, np.nan]),
    (0.0, 2e-4, [0.1]),
    (4e-3, -2e-4, [0.1]),
])
def test_gain_garbled(args):
    with pytest.raises(ValueError):
        corefit.core_gain(*args)


def test_gain_headroom_needs_swing_and_knee():
    with pytest.raises(ValueError):
        corefit.core_gain(4e-3, 2e-4, [0.1], None, 0.4, 0.1)
    with pytest.raises(ValueError):
        corefit.core_gain(4e-3, 2e-4, [0.1], [-0.1], 0.4, 0.0)
    with pytest.raises(ValueError):
        corefit.core_gain(4e-3, 2e-4, [0.1, 0.2], [-0.1], 0.4, 0.1)


# ------------------------------------------------------------------------------
# fit_saturation
# ------------------------------------------------------------------------------

TRUE = {"isat": {4: 80e-6, 16: 290e-6, 31: 530e-6}, "headroom": (0.36, 0.004), "knee": 0.1}
GM = {4: 1.6e-3, 16: 4.0e-3, 31: 6.1e-3}
REACH = {4: 0.14, 16: 0.45, 31: 0.6}


def synthetic(params, ratio=-1.05 + 0.25j):
    sweeps = {}
    for code, gm in GM.items():
        amplitude = np.linspace(0.3, 1.0, 15) * REACH[code]
        swing = ratio * amplitude
        sweeps[code] = {"gm": gm, "amplitude": amplitude, "swing": swing,
                        "gain": corefit.law_gain(params, code, gm, amplitude, swing)}
    return sweeps


def test_fit_recovers_the_law():
    fit = corefit.fit_saturation(synthetic(TRUE))
    for code, isat in TRUE["isat"].items():
        assert fit["isat"][code] == pytest.approx(isat, rel=0.01)
        assert fit["error_pct"][code] < 0.3
    assert fit["knee"] == pytest.approx(0.1, rel=0.05)
    head = fit["headroom"]
    assert head[0] + 31 * head[1] == pytest.approx(0.36 + 31 * 0.004, rel=0.02)


def test_fit_tanh_alone_recovers_isat():
    plain = {"isat": TRUE["isat"], "headroom": None, "knee": None}
    fit = corefit.fit_saturation(synthetic(plain), headroom=False)
    for code, isat in TRUE["isat"].items():
        assert fit["isat"][code] == pytest.approx(isat, rel=1e-3)
        assert fit["error_pct"][code] < 0.05


def test_fit_tanh_error_shows_the_clipping():
    # tanh alone leaves a large error where the trough reaches VSS, and the
    # law with the headroom term does not
    sweeps = synthetic(TRUE)
    alone = corefit.fit_saturation(sweeps, headroom=False)
    assert alone["error_pct"][31] > 5.0
    assert alone["error_pct"][31] > 10 * corefit.fit_saturation(sweeps)["error_pct"][31]


@pytest.mark.parametrize("change", ["short", "length", "negative", "empty"])
def test_fit_garbled(change):
    sweeps = synthetic(TRUE)
    if change == "short":
        sweeps[16] = {key: (value[:2] if key != "gm" else value) for key, value in sweeps[16].items()}
    elif change == "length":
        sweeps[16]["gain"] = sweeps[16]["gain"][:-1]
    elif change == "negative":
        sweeps[16]["gain"][3] = -1e-3
    else:
        sweeps = {}
    with pytest.raises(ValueError):
        corefit.fit_saturation(sweeps)


# ------------------------------------------------------------------------------
# network and crossing
# ------------------------------------------------------------------------------

# Pierce core alone: gm from XIN into XOUT, load capacitors to ground, and the
# calibrated bench's pads and C0, which give the classic
# -gm C1 C2 / ((gm C0)^2 + w^2 (C1 C2 + C0 (C1 + C2))^2) between the pins.
CIN = 10e-12
COUT = 30e-12
PAD = 1e-12
C0 = 3e-12
C1 = CIN + PAD
C2 = COUT + PAD
SHUNT_Y = np.array([[1j * OMEGA * (PAD + C0), -1j * OMEGA * C0],
                    [-1j * OMEGA * C0, 1j * OMEGA * (PAD + C0)]])
Y = np.array([[1j * OMEGA * CIN, 0], [0, 1j * OMEGA * COUT]])


def pierce_resistance(g):
    span = C1 * C2 + C0 * (C1 + C2)
    return g * C1 * C2 / ((g * C0)**2 + (OMEGA * span)**2)


@pytest.mark.parametrize("g", [5e-3, 20e-3])
def test_network_against_pierce(g):
    resistance, ratio = corefit.network(Y, lambda a, s: g, 0.1, SHUNT_Y)
    assert resistance == pytest.approx(pierce_resistance(g), rel=1e-9)
    assert abs(ratio) == pytest.approx(math.hypot(C1, g / OMEGA) / C2, rel=1e-9)


def test_network_passes_the_swing():
    seen = []

    def gain(amplitude, swing):
        seen.append(swing)
        return 10e-3 if swing is None else 10e-3 * (1 - 0.1 * abs(swing) / amplitude)
    resistance, ratio = corefit.network(Y, gain, 0.2, SHUNT_Y)
    assert seen[0] is None and seen[-1] == pytest.approx(ratio * 0.2, rel=1e-6)
    assert resistance == pytest.approx(pierce_resistance(10e-3 * (1 - 0.1 * abs(ratio))), rel=1e-6)


def test_crossing_known():
    assert corefit.crossing(lambda a: 100 / (1 + a), 50.0) == pytest.approx(1.0, rel=1e-6)
    assert corefit.crossing(lambda a: 100 / (1 + a), 80.0) == pytest.approx(0.25, rel=1e-6)


def test_crossing_out_of_range():
    assert corefit.crossing(lambda a: 40.0, 50.0) == 0.0
    assert corefit.crossing(lambda a: 400.0, 50.0) == math.inf


# ------------------------------------------------------------------------------
# held_level, follower and window_fit
# ------------------------------------------------------------------------------

def test_held_level_balances_the_droop():
    # well above the softness the excess is droop times tattack
    assert corefit.held_level(0.33, 0.3e-6, 30e3) == pytest.approx(0.33 - 9e-3, abs=1e-6)
    # near the softness: softplus(excess) = droop tattack
    level = corefit.held_level(0.33, 20e-9, 30e3)
    assert corefit.softplus(0.33 - level) == pytest.approx(30e3 * 20e-9, rel=1e-9)


def test_held_level_garbled():
    with pytest.raises(ValueError):
        corefit.held_level(0.33, 0.3e-6, 0.0)


def test_follower_settled_start():
    _, held, sensed = corefit.follower(0.33, 0.33, 3e-6, 0.3e-6, 30e3, 1e-6)
    assert held == pytest.approx(corefit.held_level(0.33, 0.3e-6, 30e3), abs=1e-5)
    assert sensed == pytest.approx(2 * held, abs=2e-5)


def test_follower_droops_at_its_rate():
    times, held, _ = corefit.follower(0.40, 0.30, 4e-6, 0.3e-6, 60e3, 1e-6)
    middle = (times > 0.5e-6) & (times < 1.2e-6)
    slope = np.polyfit(times[middle], held[middle], 1)[0]
    assert slope == pytest.approx(-60e3, rel=0.02)
    assert held[-1] == pytest.approx(corefit.held_level(0.30, 0.3e-6, 60e3), abs=1e-4)


def test_follower_attack():
    # the held level follows a rise with tattack behind the envelope filter
    times, held, _ = corefit.follower(0.30, 0.40, 6e-6, 1e-6, 30e3, 1e-7)
    start = corefit.held_level(0.30, 1e-6, 30e3)
    end = corefit.held_level(0.40, 1e-6, 30e3)
    rise = np.interp(start + 0.632 * (end - start), held, times)
    assert rise == pytest.approx(1e-6 + 2 * corefit.TSENSE, rel=0.1)


def test_follower_filter_time_constant():
    times, held, sensed = corefit.follower(0.30, 0.40, 30e-6, 1e-8, 30e3, 10e-6)
    start, end = 2 * held[0], 2 * held[-1]
    share = (np.interp(10e-6, times, sensed) - start) / (end - start)
    assert share == pytest.approx(1 - math.exp(-1), abs=0.03)


def test_follower_garbled():
    with pytest.raises(ValueError):
        corefit.follower(0.4, 0.3, 1e-6, 0.0, 60e3, 1e-6)
    with pytest.raises(ValueError):
        corefit.follower(0.4, 0.3, 1e-6, 1e-7, 0.0, 1e-6)
    with pytest.raises(ValueError):
        corefit.follower(-0.4, 0.3, 1e-6, 1e-7, 60e3, 1e-6)


def detector_record(tattack, droop, tfilter, fall, gain=0.74, offset=1.9):
    """VPK and AMP_LO of the window model itself on a step from 0.25 to 0.40 V
    peak at 4 us and back at 12 us."""
    up = corefit.follower(0.25, 0.40, 8e-6, tattack, droop, tfilter)
    down = corefit.follower(0.40, 0.25, 8e-6, tattack, droop, tfilter)
    low = corefit.held_level(0.25, tattack, droop)
    t = np.concatenate([np.linspace(0, 4e-6, 100, endpoint=False), 4e-6 + up[0], 12e-6 + down[0]])
    held = np.concatenate([np.full(100, low), up[1], down[1]])
    sensed = np.concatenate([np.full(100, 2 * low), up[2], down[2]])
    flag = sensed > 2 * corefit.held_level(fall / 2, tattack, droop)
    levels = {"low": (0.25, offset + gain * low),
              "high": (0.40, offset + gain * corefit.held_level(0.40, tattack, droop))}
    return t, offset + gain * held, flag, levels


@pytest.mark.parametrize("tattack, droop, tfilter", [(0.3e-6, 45e3, 1.2e-6), (1e-6, 20e3, 0.3e-6)])
def test_window_fit_recovers_the_model(tattack, droop, tfilter):
    t, vpk, flag, levels = detector_record(tattack, droop, tfilter, 0.62)
    fit = corefit.window_fit(t, vpk, flag, levels, 4e-6, 12e-6, 0.62)
    assert fit["gain"] == pytest.approx(0.74, rel=1e-3)
    assert fit["tattack"] == pytest.approx(tattack, rel=0.05)
    assert fit["droop"] == pytest.approx(droop, rel=0.05)
    assert fit["tfilter"] == pytest.approx(tfilter, rel=0.1)


def test_window_fit_garbled():
    t, vpk, flag, levels = detector_record(0.3e-6, 45e3, 1.2e-6, 0.62)
    with pytest.raises(ValueError, match="AMP_LO"):
        corefit.window_fit(t, vpk, np.zeros_like(flag), levels, 4e-6, 12e-6, 0.62)
    with pytest.raises(ValueError):
        corefit.window_fit(t, vpk, flag, {"low": levels["high"], "high": levels["low"]},
                           4e-6, 12e-6, 0.62)
    with pytest.raises(ValueError):
        corefit.window_fit(t[:-1], vpk, flag, levels, 4e-6, 12e-6, 0.62)
