#!/usr/bin/env python3
# ==============================================================================
# model.py -- core model fit, power-up and transistor agreement
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrated                                   # noqa: E402
from calibrated import BenchError, setting, simulate  # noqa: E402
from nevtal import measure                          # noqa: E402

FREQ = 25e6
OMEGA = 2 * math.pi * FREQ
BOLTZMANN = 1.380649e-23

# Crystal of the architecture, section 2
C1 = 3e-15
L1 = 13.513e-3

# Codes of the two-port fits, codes of the saturation sweeps (near the frozen
# codes, and full code for START), and each sweep's drive from 0.3 to 1.5 of
# the steady amplitude expected at its code, 0.7 Vpp at code 11 and rising as
# its 0.7th power
LINEAR_CODES = (10, 20, 31)
SWEEP_CODES = (11, 31)
PRINT_CODES = (8, 12, 16, 24, 31)
SWEEP_SHARES = (0.3, 1.5)
SWEEP_ATTEMPTS = 3
WINDOW_CYCLES = 10

# Bench parts beside the IP in the calibrated bench: each pad, and C0
PAD = 1e-12
SHUNT = 3e-12

# Detector ramp at XOUT, in V peak-to-peak
TRIP_LOW = 0.45
TRIP_HIGH = 1.0
TRIP_LEAD = 10e-6
TRIP_CYCLES = 10
TRIP_BELOW = 0.10
TRIP_ABOVE = 0.01
TRIP_JUMP = 5e-6
SURVEY_RATE = 20e3   # V/s
SLOW_RATE = 3e3      # V/s

# Power-up run. The code's 1 us lag only smooths the steps: the core's bias
# settles in 7 to 11 us (startup bench), far inside the envelope's 0.5 ms.
POWERUP_STEP = 2e-9
SETTLE_TAUS = 5
BIAS_TAU = 1e-6


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def echoed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", log, re.MULTILINE)
    if match is None:
        raise BenchError(f"no {name} in the simulator's output")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} = {match.group(1)} in the simulator's output") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {match.group(1)} in the simulator's output")
    return value


def describing(x):
    """Fundamental of tanh(x sin) over x, normalised to 1 at small x."""
    theta = np.linspace(0.0, 2 * np.pi, 721)[:-1]
    x = np.atleast_1d(np.asarray(x, dtype=float))
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    value = (np.tanh(np.outer(safe, np.sin(theta))) @ np.sin(theta)
             ) * 2 / theta.size / safe
    return np.where(small, 1.0, value)


# ------------------------------------------------------------------------------
# Linear parts: two-port of the IP at 25 MHz, less the load capacitors
# ------------------------------------------------------------------------------

def echo_phasors(column):
    lines = []
    for prefix, nodes in (("z", ("xin", "xout")), ("r", ("rin", "rout"))):
        for row, node in zip("ab", nodes):
            name = f"{prefix}{row}{column}"
            lines += [f"let {name}_re = real(v({node}))",
                      f"let {name}_im = imag(v({node}))",
                      f'echo "{name}_re = $&{name}_re"',
                      f'echo "{name}_im = $&{name}_im"']
    return "\n".join(lines)


def linear_deck(code, env):
    return f"""\
model: two-port of the IP at code {code}, 25 MHz
{calibrated.circuit(code, shunt=False, **env)}
* load capacitors alone, on nodes of their own
XREF  rin rout 0 xo_cload
RREFI rin 0 1g
RREFO rout 0 1g

IINA 0 xin  dc 0 ac 1
IINB 0 xout dc 0 ac 0
IRFA 0 rin  dc 0 ac 1
IRFB 0 rout dc 0 ac 0
.options sparse

.control
set num_threads=1
op
echo "vmid_in = $&v(xin)"
echo "vmid_out = $&v(xout)"
ac lin 1 {FREQ} {FREQ}
{echo_phasors("a")}
alter @iina[acmag]=0
alter @iinb[acmag]=1
alter @irfa[acmag]=0
alter @irfb[acmag]=1
ac lin 1 {FREQ} {FREQ}
{echo_phasors("b")}
.endc
.end
"""


def admittance(log, prefix):
    z = np.array([[complex(echoed(log, f"{prefix}{a}{b}_re"),
                           echoed(log, f"{prefix}{a}{b}_im"))
                   for b in "ab"] for a in "ab"])
    return np.linalg.inv(z)


def linear_fit(code, env, workdir):
    log = simulate(linear_deck(code, env), f"linear{code:02d}", workdir)
    whole = admittance(log, "z")
    load = admittance(log, "r")
    y = whole - load
    return {
        "y": whole,
        "load": load,
        "vmid": 0.5 * (echoed(log, "vmid_in") + echoed(log, "vmid_out")),
        "gm": float(np.real(y[1, 0] - y[0, 1])),
        "gout": float(np.real(y[1, 1] + y[0, 1])),
        "rfb": float(-1.0 / np.real(y[0, 1])),
        "cin": float(np.imag(y[0, 0] + y[0, 1]) / OMEGA),
        "cout": float(np.imag(y[1, 1] + y[0, 1]) / OMEGA),
        "cfb": float(-np.imag(y[0, 1]) / OMEGA),
    }


# ------------------------------------------------------------------------------
# Saturation: the core's fundamental current against amplitude
# ------------------------------------------------------------------------------

def sweep_windows(code, drive, y, env, workdir):
    """XIN amplitude, in-phase transconductance, negative resistance and
    XOUT peak-to-peak, a row each window of a calibrated-bench sweep."""
    name = f"fit{code:02d}_{drive[0] * 1e6:.0f}"
    data = workdir / f"{name}.dat"
    simulate(calibrated.transient_deck(code, drive[0], drive[1], data.name, env),
             name, workdir)
    wave = measure.read_wrdata(data, ["v(xin)", "v(xout)", "i(vis)"])
    t = wave["time"]
    period = 1.0 / FREQ
    rows = []
    start = calibrated.SETTLE
    while start + WINDOW_CYCLES * period <= calibrated.SETTLE + calibrated.RAMP:
        stop = start + WINDOW_CYCLES * period
        vin = measure.fundamental(t, wave["v(xin)"], FREQ, start, stop)
        vout = measure.fundamental(t, wave["v(xout)"], FREQ, start, stop)
        drive_current = measure.fundamental(t, wave["i(vis)"], FREQ, start, stop)
        into_ip = (-drive_current - 1j * OMEGA * PAD * vout
                   - 1j * OMEGA * SHUNT * (vout - vin))
        rows.append((abs(vin),
                     np.real((into_ip - y[1, 1] * vout) / vin) - np.real(y[0, 1]),
                     measure.negative_resistance(vin - vout, drive_current),
                     measure.peak_to_peak(t, wave["v(xout)"], start, stop)))
        start = stop
    return [np.array(column) for column in zip(*rows)]


def saturation_fit(code, linear, esr, env, workdir):
    """The transistors' steady XOUT amplitude at a code, and the core's
    in-phase transconductance against XIN amplitude up to it, from a sweep
    on the calibrated bench.

    The drive current stands in for the motional arm, so the IP's current at
    XOUT follows from the drive, the pad and C0; less the IP's linear
    admittances it is the core's in-phase transconductance. XOUT clips near
    ground at high codes, which a tanh does not follow, so isat is later set
    where it matters: the model's describing function must cross the ESR at
    the XOUT amplitude where the transistors do.
    """
    expected = 0.7 * (code / 11) ** 0.7
    low, high = SWEEP_SHARES
    for _ in range(SWEEP_ATTEMPTS):
        drive = [share * expected / calibrated.VPP_PER_MA * 1e-3
                 for share in (low, high)]
        amplitude, gains, rneg, pp = sweep_windows(code, drive, linear["y"],
                                                   env, workdir)
        if np.all(rneg >= esr):
            low, high = 0.9 * high, 2 * high
        elif np.all(rneg < esr):
            low, high = 0.5 * low, 1.1 * low
        else:
            break
    crossing = np.nonzero(rneg < esr)[0]
    if crossing.size == 0 or crossing[0] == 0:
        raise BenchError(f"code {code}: the fit sweep from {pp[0]:.3f} to "
                         f"{pp[-1]:.3f} Vpp does not cross {esr} ohm")
    k = crossing[0]
    share = (rneg[k - 1] - esr) / (rneg[k - 1] - rneg[k])
    used = rneg >= esr
    return {"steady_pp": float(pp[k - 1] + share * (pp[k] - pp[k - 1])),
            "amplitude": amplitude[used], "gains": gains[used]}


def network(linear, isat, amplitude):
    """Negative resistance and XOUT over XIN of the model's describing
    function at an XIN amplitude, in the calibrated bench's network."""
    y = linear["y"].copy()
    gm = linear["gm"]
    shunt = np.array([[1j * OMEGA * (PAD + SHUNT), -1j * OMEGA * SHUNT],
                      [-1j * OMEGA * SHUNT, 1j * OMEGA * (PAD + SHUNT)]])
    y[1, 0] = y[0, 1] + gm * describing(gm * amplitude / isat)[0]
    v = np.linalg.solve(y + shunt, np.array([1.0, -1.0]))
    return -np.real(v[0] - v[1]), abs(v[1] / v[0])


def geometric_bisection(below, low, high, steps):
    """Narrow [low, high] on a log scale to where below(x) turns false."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if below(middle):
            low = middle
        else:
            high = middle
    return low, high


def negative_resistance_at(linear, isat, pp):
    """The model's negative resistance at an XOUT peak-to-peak."""
    low, _ = geometric_bisection(
        lambda amplitude: 2 * amplitude * network(linear, isat, amplitude)[1] < pp,
        1e-4, 5.0, 60)
    return network(linear, isat, low)[0]


def model_crossing(linear, isat, esr):
    """XOUT peak-to-peak where the model's describing-function negative
    resistance, in the calibrated bench's network, equals the ESR."""
    low, high = 1e-3, 5.0
    if network(linear, isat, low)[0] < esr:
        return 0.0
    if network(linear, isat, high)[0] > esr:
        return math.inf
    low, _ = geometric_bisection(
        lambda amplitude: network(linear, isat, amplitude)[0] > esr, low, high, 60)
    return 2 * low * network(linear, isat, low)[1]


def model_admittance(model, load):
    """Two-port of the model core and the load capacitors at a code, with
    the transconductance left out."""
    feedback = 1 / model["rfb"] + 1j * OMEGA * model["cfb"]
    return load + np.array([
        [feedback + 1j * OMEGA * model["cin"], -feedback],
        [-feedback, feedback + model["gout"] + 1j * OMEGA * model["cout"]]])


def model_gm(model, code):
    return model["gm_zero"] + (model["gm_step"] + model["gm_curve"] * code) * code


def model_steady(model, load, code, esr):
    """The model's steady XOUT amplitude and envelope time constant at a
    code, from its describing function in the calibrated bench's network."""
    gm = model_gm(model, code)
    isat = (model["isat_step"] + model["isat_curve"] * code) * code
    linear = {"y": model_admittance(model, load), "gm": gm}
    pp = model_crossing(linear, isat, esr)
    if not 0 < pp < math.inf:
        return pp, None

    # tau = 2 L1 / (A dRneg/dA) at the equilibrium
    def rneg(scale):
        return negative_resistance_at(linear, isat, pp * scale)
    slope = (rneg(0.99) - rneg(1.01)) / 0.02
    return pp, 2 * L1 / slope if slope > 0 else None


def match_isat(linear, esr, steady, code):
    """Saturation current that puts the model's crossing at the transistor's
    XOUT amplitude. The model's XOUT amplitude rises with isat."""
    low, high = 1e-7, 1e-1
    if not model_crossing(linear, low, esr) < steady < model_crossing(linear, high, esr):
        raise BenchError(f"code {code}: no saturation current gives "
                         f"{steady:.3f} Vpp")
    low, high = geometric_bisection(
        lambda isat: model_crossing(linear, isat, esr) < steady, low, high, 80)
    isat = math.sqrt(low * high)
    if not abs(model_crossing(linear, isat, esr) / steady - 1) < 1e-3:
        raise BenchError(f"code {code}: no saturation current gives "
                         f"{steady:.3f} Vpp")
    return isat


# ------------------------------------------------------------------------------
# Detector and window trips on a slow envelope
# ------------------------------------------------------------------------------

def trip_deck(vmid, points, data, env):
    envelope = " ".join(f"{time:.6e} {pp:.5f}" for time, pp in points)
    return f"""\
model: AMP_LO and AMP_HI on a ramped XOUT envelope
.include {env['header']}
.include {env['netlist']}

VDDA  vdda 0 {env['vdd']}
VDDD  vddd 0 {env['vddd']}
IBIAS vdda ibias 10u
XBIAS vdda ibias vbn 0 bias

* Norton drive of XOUT: 10 kohm parallel to the pin's 15.5 pF
.param zmag = {{1/sqrt(1e-8 + ({OMEGA})**2 * 15.5e-12**2)}}
VENV env 0 pwl({envelope})
VXDC xdc 0 {vmid}
RX   xdc xout 10k
CX   xout 0 15.5p
BX   0 xout I = v(env) / (2*zmag) * sin({OMEGA}*time)

XPK  vdda 0 vbn xout vpk vtl vth pkdet
XCMP vdda vddd 0 vbn vpk vtl vth amp_lo amp_hi wincomp
CLO  amp_lo 0 5f
CHI  amp_hi 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save xout amp_lo amp_hi
tran 2n {points[-1][0]:.6e} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {data} v(xout) v(amp_lo) v(amp_hi)
.endc
.end
"""


def trip_windows(points, name, vmid, env, workdir):
    """XOUT peak-to-peak and both flags, a row each window of ten cycles."""
    data = workdir / f"{name}.dat"
    simulate(trip_deck(vmid, points, data.name, env), name, workdir)
    wave = measure.read_wrdata(data, ["v(xout)", "v(amp_lo)", "v(amp_hi)"])
    t = wave["time"]
    width = TRIP_CYCLES / FREQ
    high = 0.5 * env["vddd"]
    rows = []
    for start in np.arange(points[1][0], t[-1] - width, width):
        middle = start + 0.5 * width
        rows.append((middle,
                     measure.peak_to_peak(t, wave["v(xout)"], start, start + width),
                     np.interp(middle, t, wave["v(amp_lo)"]) > high,
                     np.interp(middle, t, wave["v(amp_hi)"]) > high))
    return (np.array([r[0] for r in rows]), np.array([r[1] for r in rows]),
            {"lo": np.array([r[2] for r in rows], dtype=bool),
             "hi": np.array([r[3] for r in rows], dtype=bool)})


def trip_fit(vmid, env, workdir):
    """Trips at XOUT on a slow envelope.

    A quick rising survey finds each rise; the detector follows a rising
    envelope at once, so the survey's rise is close. A falling envelope is
    followed only at the detector's droop, so each comparator then gets a
    slow triangle from 10 % below its survey rise to 1 % above it and back.
    """
    survey = [(0.0, TRIP_LOW), (TRIP_LEAD, TRIP_LOW),
              (TRIP_LEAD + (TRIP_HIGH - TRIP_LOW) / SURVEY_RATE, TRIP_HIGH)]
    _, pp, flags = trip_windows(survey, "trips_survey", vmid, env, workdir)
    trips = {"swept_pp": float(pp.max())}
    points = [(0.0, None), (TRIP_LEAD, None)]
    segments = []
    for name in ("lo", "hi"):
        rise = measure.rise_level(pp, flags[name])
        trips[f"{name}_rise"] = trips[f"{name}_fall"] = None
        if rise is None:
            continue
        low, high = (1 - TRIP_BELOW) * rise, (1 + TRIP_ABOVE) * rise
        ramp = (high - low) / SLOW_RATE
        if points[0][1] is None:
            points = [(0.0, low), (TRIP_LEAD, low)]
        else:
            points.append((points[-1][0] + TRIP_JUMP, low))
        top = points[-1][0] + ramp
        points += [(top, high), (top + ramp, low)]
        segments.append((name, points[-3][0], top, top + ramp))
    if not segments:
        return trips

    middle, pp, flags = trip_windows(points, "trips_slow", vmid, env, workdir)
    for name, start, top, stop in segments:
        up = (middle > start) & (middle < top)
        down = (middle > top) & (middle < stop)
        trips[f"{name}_rise"] = measure.rise_level(pp[up], flags[name][up])
        trips[f"{name}_fall"] = measure.fall_level(pp[down], flags[name][down])
    return trips


# ------------------------------------------------------------------------------
# Power-up on the model with the crystal and the logic
# ------------------------------------------------------------------------------

def powerup_deck(model, trips, esr, temp, stop, hold, no_valid, reset_ms,
                 data, env):
    # Thermal amplitude of the motional arm: kT per mode, as a peak voltage
    vpre = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / C1)
    never = 10.0 * trips["swept_pp"]
    lo_rise = trips["lo_rise"] if trips["lo_rise"] is not None else never
    lo_fall = trips["lo_fall"] if trips["lo_fall"] is not None else lo_rise
    hi_rise = trips["hi_rise"] if trips["hi_rise"] is not None else never
    hi_fall = trips["hi_fall"] if trips["hi_fall"] is not None else hi_rise
    release = reset_ms * 1e-3 if reset_ms else 1e-6
    vddd = env["vddd"]
    return f"""\
model: power-up at {esr} ohm
.include {env['header']}
.include {env['netlist']}
.include {env['root']}/bench/crystal.sp

* Logic inputs. The clock is a squared sine: a pulse source's corners are
* breakpoints, where ngspice restarts the integration at first order, and at
* two a microsecond that damping cut the crystal's steady amplitude at code
* 23 from 0.92 to 0.52 Vpp.
BCLK  clk_src 0 V = {0.5 * vddd} * (1 + tanh(20 * sin(2 * pi * 1e6 * time)))
RCLK  clk_src cal_clk 500
VRST  rst_src 0 pwl(0 0 {release:.6e} 0 {release + 10e-9:.6e} {vddd})
RRST  rst_src rst_n 500
RWS   0 wait_short 500
CCLKI cal_clk 0 5f
CRSTI rst_n 0 5f
CWSI  wait_short 0 5f

* core model, load capacitors, pads, crystal
NCORE xin xout l0 l1 l2 l3 l4 core
.model core xo_core_model vlogic={vddd}
+ gm_zero={model['gm_zero']:.6e} gm_step={model['gm_step']:.6e} gm_curve={model['gm_curve']:.6e}
+ isat_step={model['isat_step']:.6e} isat_curve={model['isat_curve']:.6e}
+ gout={model['gout']:.6e} rfb={model['rfb']:.6e}
+ cin={model['cin']:.6e} cout={model['cout']:.6e} cfb={model['cfb']:.6e}
+ vmid={model['vmid']:.6f} tbias={BIAS_TAU}
XLOAD xin xout 0 xo_cload
CPADI xin  0 1p
CPADO xout 0 1p
XXTAL xin xout crystal r1={esr} vpre={vpre:.6e}

* amplitude window model
NWIN  xout amp_lo amp_hi window
.model window amp_window_model vlogic={vddd}
+ lo_rise={lo_rise:.6f} lo_fall={lo_fall:.6f} hi_rise={hi_rise:.6f} hi_fall={hi_fall:.6f}

* logic through d_cosim, built by Verilator
AIN  [amp_hi amp_lo wait_short rst_n cal_clk] [d_hi d_lo d_ws d_rst d_clk] to_digital
ACAL [d_hi d_lo d_ws d_rst d_clk] [d_win d_fail d_valid d_c4 d_c3 d_c2 d_c1 d_c0] cal
AOUT [d_win d_fail d_valid d_c4 d_c3 d_c2 d_c1 d_c0]
+    [in_window fail valid l4 l3 l2 l1 l0] to_analog
.model to_digital adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
.model cal d_cosim simulation="{env['root']}/build/model/nevtal_cal_cosim.so"
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

* Envelope probes, filtered in the run so that only microsecond samples are
* kept: mean square of XOUT's swing and of the motional current.
BSQ   0 sq I = (v(xout) - {model['vmid']:.6f}) ** 2
RSQ1  sq 0 1
CSQ1  sq 0 1u
RSQ2  sq ms 1
CSQ2  ms 0 1u
BPW   0 pw I = i(v.xxtal.vpre) ** 2
RPW1  pw 0 1
CPW1  pw 0 1u
RPW2  pw mp 1
CPW2  mp 0 1u

* Stop monitors: VALID and AMP_LO both high for the hold time, or VALID
* never high by the no-VALID time
BHOLD 0 held I = (v(valid) > {0.5 * vddd} && v(amp_lo) > {0.5 * vddd}) ? {1 / hold:.6e} : -1e6 * v(held)
CHOLD held 0 1
RHOLD held 0 1e12
BSEEN 0 seen I = v(valid) > {0.5 * vddd} ? 1e6 : 0
CSEEN seen 0 1
RSEEN seen 0 1e12
BNONE none 0 V = (time > {no_valid:.6e} && v(seen) < 0.5) ? 1 : 0

.options method=trap interp
.control
pre_osdi {env['root']}/build/model/xo_core_model.osdi
pre_osdi {env['root']}/build/model/amp_window_model.osdi
set num_threads=1
save held none ms mp amp_lo amp_hi valid fail l0 l1 l2 l3 l4
stop when v(held) > 1
stop when v(none) > 0.5
tran 1u {stop:.6e} 0 {POWERUP_STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ms) v(mp) v(amp_lo) v(amp_hi) v(valid) v(fail) v(l0) v(l1) v(l2) v(l3) v(l4)
.endc
.end
"""


def powerup(model, trips, esr, temp, stop, hold, no_valid, reset_ms, env,
            workdir):
    data = workdir / "powerup.dat"
    simulate(powerup_deck(model, trips, esr, temp, stop, hold, no_valid,
                          reset_ms, data.name, env), "powerup", workdir)
    names = ["v(ms)", "v(mp)", "v(amp_lo)", "v(amp_hi)", "v(valid)",
             "v(fail)"] + [f"v(l{k})" for k in range(5)]
    wave = measure.read_wrdata(data, names)
    high = 0.5 * env["vddd"]
    code = sum((wave[f"v(l{k})"] > high).astype(int) << k for k in range(5))
    return {
        "time": wave["time"],
        "pp": 2 * np.sqrt(2 * np.maximum(wave["v(ms)"], 0)),
        "drive_uw": wave["v(mp)"] * esr * 1e6,
        "amp_lo": wave["v(amp_lo)"] > high,
        "valid": wave["v(valid)"] > high,
        "code": code,
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def frozen_time(t, code, valid):
    """Time of the last change of CODE while VALID is high, or of VALID's
    last rise if later; None when VALID is low at the end of the run."""
    t, code, valid = np.asarray(t), np.asarray(code), np.asarray(valid, dtype=bool)
    if not (t.size == code.size == valid.size) or t.size < 2:
        raise ValueError("time, code and VALID must be equal, non-trivial series")
    if not valid[-1]:
        return None
    rises = np.nonzero(~valid[:-1] & valid[1:])[0] + 1
    last = t[rises[-1]] if rises.size else t[0]
    # VALID stays high after its last rise, so a later change of CODE is
    # one with VALID high
    changes = np.nonzero(np.diff(code) != 0)[0] + 1
    if changes.size:
        last = max(last, t[changes[-1]])
    return float(last)


def report_trip(name, value, swept):
    if value is None:
        print(f"{name}_pp: not seen up to {swept:.4f} Vpp, beyond the sweep")
    else:
        print(f"{name}_pp = {value:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--esr", type=float, default=50.0)
    parser.add_argument("--stop-ms", type=float, default=30.0)
    parser.add_argument("--no-valid-ms", type=float, default=16.0)
    parser.add_argument("--reset-ms", type=float, default=0.0,
                        help="RST_N held low this long")
    parser.add_argument("--no-agreement", action="store_true")
    parser.add_argument("--sweep-codes", default=",".join(map(str, SWEEP_CODES)),
                        help="codes of the saturation sweeps, comma-separated")
    args = parser.parse_args()
    sweep_codes = tuple(sorted({int(code) for code in args.sweep_codes.split(",")}))
    if len(sweep_codes) < 2 or not all(1 <= code <= 31 for code in sweep_codes):
        raise BenchError(f"--sweep-codes {args.sweep_codes}: two or more codes "
                         "from 1 to 31 are needed")

    # the calibrated bench's method, at this bench's ESR
    calibrated.ESR = args.esr

    root = Path.cwd()
    workdir = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    env = {"root": root, "header": setting("SIGNOFF_HEADER"),
           "netlist": setting("SIGNOFF_NETLIST"), "vdd": vdd, "vddd": vddd}
    for part in ("xo_core_model.osdi", "amp_window_model.osdi",
                 "nevtal_cal_cosim.so"):
        if not (root / "build" / "model" / part).is_file():
            raise BenchError(f"build/model/{part} is missing: run make model")

    # fit
    linear = {code: linear_fit(code, env, workdir)
              for code in sorted(set(LINEAR_CODES + sweep_codes))}
    saturation = {code: saturation_fit(code, linear[code], args.esr, env,
                                       workdir) for code in sweep_codes}
    model = dict(zip(("gm_curve", "gm_step", "gm_zero"), np.polyfit(
        list(linear), [fit["gm"] for fit in linear.values()], 2)))
    # Each sweep code's crossing is matched in the model's own network (its
    # averaged linear parts and its gm at the code), the one that the
    # power-up simulates.
    for key in ("gout", "rfb", "cin", "cout", "cfb", "vmid"):
        model[key] = float(np.mean([linear[c][key] for c in LINEAR_CODES]))
    load = linear[LINEAR_CODES[-1]]["load"]
    for code, fit in saturation.items():
        network_at = {"y": model_admittance(model, load), "gm": model_gm(model, code)}
        fit["isat"] = match_isat(network_at, args.esr, fit["steady_pp"], code)
        fitted = network_at["gm"] * describing(network_at["gm"] * fit["amplitude"]
                                               / fit["isat"])
        fit["current_error_pct"] = float(100 * np.sqrt(np.mean(
            ((fitted - fit["gains"]) / fit["gains"]) ** 2)))

    # isat = step code + curve code^2, through the origin: no bias, no
    # current. A straight line with an intercept put the model 18 % high at
    # code 8 at ss_cold.
    codes = np.array(sweep_codes, dtype=float)
    (model["isat_step"], model["isat_curve"]), *_ = np.linalg.lstsq(
        np.column_stack([codes, codes ** 2]),
        np.array([saturation[c]["isat"] for c in sweep_codes]), rcond=None)
    for code in linear:
        print(f"fit_code_{code}_gm_ms = {linear[code]['gm'] * 1e3:.4f}")
    for code in sweep_codes:
        print(f"fit_code_{code}_isat_ua = {saturation[code]['isat'] * 1e6:.3f}")
        print(f"fit_code_{code}_steady_pp = {saturation[code]['steady_pp']:.4f}")
        print(f"fit_code_{code}_current_error_pct = "
              f"{saturation[code]['current_error_pct']:.2f}")
    for key, scale, unit in (("gout", 1e6, "us"), ("rfb", 1e-6, "mohm"),
                             ("cin", 1e15, "ff"), ("cout", 1e15, "ff"),
                             ("cfb", 1e15, "ff"), ("vmid", 1, "v")):
        print(f"model_{key}_{unit} = {model[key] * scale:.4f}")

    # the model's own steady amplitude and envelope time constant per code
    for code in PRINT_CODES:
        pp, tau = model_steady(model, load, code, args.esr)
        print(f"model_pp_code_{code} = {pp:.4f}")
        if tau is not None:
            print(f"model_tau_us_code_{code} = {tau * 1e6:.1f}")

    trips = trip_fit(model["vmid"], env, workdir)
    for name in ("lo_rise", "lo_fall", "hi_rise", "hi_fall"):
        report_trip(f"amp_{name}", trips[name], trips["swept_pp"])

    # power-up
    hold = SETTLE_TAUS * 2 * L1 / args.esr
    run = powerup(model, trips, args.esr, temp, args.stop_ms * 1e-3, hold,
                  args.no_valid_ms * 1e-3, args.reset_ms, env, workdir)
    t, code, valid = run["time"], run["code"], run["valid"]
    length_ms = t[-1] * 1e3
    frozen = frozen_time(t, code, valid)
    if frozen is None:
        print(f"frozen_ms = {length_ms:.3f}")
        print(f"frozen_ms: VALID was not high at the end of the {length_ms:.3f} ms "
              "run, so the figure is a lower bound")
    else:
        print(f"frozen_ms = {frozen * 1e3:.3f}")
        print(f"valid_ms = {t[np.nonzero(valid)[0][0]] * 1e3:.3f}")
    settled = bool(valid[-1] and run["amp_lo"][-1])
    print(f"run_ms = {length_ms:.3f}")
    print(f"run_settled = {int(settled)}")
    print(f"frozen_code = {int(code[-1])}")
    steady = float(np.mean(run["pp"][t > t[-1] - 50e-6]))
    print(f"model_xout_pp = {steady:.4f}")
    print(f"drive_peak_uw = {run['drive_uw'].max():.2f}")
    if args.reset_ms:
        held = t <= args.reset_ms * 1e-3
        print(f"drive_reset_uw = {run['drive_uw'][held][-1]:.2f}")
        print(f"reset_xout_pp = {run['pp'][held][-1]:.4f}")
    start = code == 31
    if start.any():
        print(f"drive_peak_start_uw = {run['drive_uw'][start].max():.2f}")
        over = run["drive_uw"] > 100.0
        print(f"drive_over_100uw_ms = {np.count_nonzero(over) * 1e-3:.3f}")
    else:
        print("drive_peak_start_uw: code 31 not seen")

    if args.no_agreement:
        return 0

    # Transistors at the same code, the calibrated bench's method. A fit
    # sweep at that code already crossed the ESR on the same bench.
    final = int(code[-1])
    if final in saturation:
        transistor = saturation[final]["steady_pp"]
        print(f"transistor_run = fit sweep at code {final}")
    else:
        transistor = calibrated.steady_state(final, max(steady, 0.3), env,
                                             workdir, vddd)["xout_pp"]
    print(f"transistor_xout_pp = {transistor:.4f}")
    error = 100 * abs(steady - transistor) / transistor
    print(f"amplitude_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
