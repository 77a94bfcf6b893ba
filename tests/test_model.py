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
# describing
# ------------------------------------------------------------------------------

def test_describing_small_signal():
    assert model.describing(1e-9)[0] == 1.0
    assert model.describing(0.1)[0] == pytest.approx(1 - 0.1**2 / 4 + 0.1**4 / 12, abs=1e-7)


@pytest.mark.parametrize("x", [200.0, 1000.0])
def test_describing_hard_limit(x):
    assert model.describing(x)[0] == pytest.approx(4 / (math.pi * x), rel=1e-3)


def test_describing_against_integral():
    theta = np.linspace(0, 2 * np.pi, 200001)
    expected = np.trapezoid(np.tanh(1.5 * np.sin(theta)) * np.sin(theta), theta) / (1.5 * np.pi)
    assert model.describing(1.5)[0] == pytest.approx(expected, abs=1e-7)


def test_describing_falls():
    values = model.describing(np.logspace(-2, 3, 300))
    assert np.all(np.diff(values) < 0)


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
# Describing-function network
# ------------------------------------------------------------------------------

# Pierce core alone: gm from XIN into XOUT, load capacitors to ground. With the
# pads and C0 of the calibrated bench added, the pins see the classic
# -gm C1 C2 / ((gm C0)^2 + w^2 (C1 C2 + C0 (C1 + C2))^2).
CIN = 10e-12
COUT = 30e-12
C1 = CIN + model.PAD
C2 = COUT + model.PAD
C0 = model.SHUNT
ESR = 50.0
GM = 20e-3


def pierce(gm, loss=0.0):
    y = np.array([[loss + 1j * model.OMEGA * CIN, -loss],
                  [gm - loss, loss + 1j * model.OMEGA * COUT]])
    return {"y": y, "gm": gm}


def pierce_resistance(g):
    span = C1 * C2 + C0 * (C1 + C2)
    return g * C1 * C2 / ((g * C0)**2 + (model.OMEGA * span)**2)


def needed_gm():
    """Smaller root of pierce_resistance(g) = ESR."""
    span = C1 * C2 + C0 * (C1 + C2)
    root = math.sqrt((C1 * C2)**2 - (2 * ESR * C0 * model.OMEGA * span)**2)
    return (C1 * C2 - root) / (2 * ESR * C0**2)


def test_network_small_signal():
    resistance, ratio = model.network(pierce(GM), 1.0, 1e-3)
    assert resistance == pytest.approx(pierce_resistance(GM), rel=1e-9)
    assert resistance > 0
    assert ratio == pytest.approx(math.hypot(C1, GM / model.OMEGA) / C2, rel=1e-9)


def test_network_passive():
    resistance, ratio = model.network(pierce(0.0), 1.0, 1e-3)
    assert ratio == pytest.approx(C1 / C2, rel=1e-9)
    assert model.network(pierce(0.0, loss=1e-6), 1.0, 1e-3)[0] < 0


def test_network_compressed():
    x = 40.0
    resistance = model.network(pierce(GM), GM / x, 1.0)[0]
    assert resistance == pytest.approx(pierce_resistance(GM * model.describing(x)[0]),
                                       rel=1e-9)


# ------------------------------------------------------------------------------
# model_crossing and match_isat
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("isat", [100e-6, 1e-3])
def test_crossing_hard_limit(isat):
    # Deep in compression gm N = 4 isat / (pi A) at the XIN amplitude A
    g = needed_gm()
    amplitude = 4 * isat / (math.pi * g)
    expected = 2 * amplitude * math.hypot(C1, g / model.OMEGA) / C2
    assert model.model_crossing(pierce(GM), isat, ESR) == pytest.approx(expected, rel=2e-3)


def test_crossing_scales_with_isat():
    low = model.model_crossing(pierce(GM), 150e-6, ESR)
    high = model.model_crossing(pierce(GM), 300e-6, ESR)
    assert 0 < low < high < math.inf
    assert high / low == pytest.approx(2.0, rel=1e-6)


def test_crossing_out_of_range():
    assert model.model_crossing(pierce(0.5 * needed_gm()), 1e-3, ESR) == 0.0
    assert model.model_crossing(pierce(GM), 1.0, ESR) == math.inf


def test_match_isat():
    isat = model.match_isat(pierce(GM), ESR, 0.7, 31)
    assert model.model_crossing(pierce(GM), isat, ESR) == pytest.approx(0.7, rel=1e-6)


def test_match_isat_no_start():
    with pytest.raises(BenchError, match="code 7"):
        model.match_isat(pierce(0.5 * needed_gm()), ESR, 0.7, 7)


@pytest.mark.parametrize("steady", [1e-6, 50.0])
def test_match_isat_unreachable(steady):
    with pytest.raises(BenchError):
        model.match_isat(pierce(GM), ESR, steady, 31)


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
