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
from calibrated import BenchError, cpu_seconds, setting, simulate  # noqa: E402
from nevtal import corefit, measure                 # noqa: E402

FREQ = 25e6
OMEGA = 2 * math.pi * FREQ
BOLTZMANN = 1.380649e-23

# Crystal of the architecture, section 2
C1 = 3e-15
L1 = 13.513e-3

# Fit codes: the two-port and the saturation sweeps span the search, and none
# is a code that the search freezes at 50 ohm (9 to 13). Each sweep drives
# from 0.3 to 1.5 of the steady amplitude expected at its code, 0.7 Vpp at
# code 11 and rising as its 0.7th power, and the fit keeps its windows up to
# a little past the ESR crossing.
FIT_CODES = (4, 16, 31)
PRINT_CODES = (8, 10, 12, 16, 24, 31)
SWEEP_SHARES = (0.3, 1.5)
SWEEP_ATTEMPTS = 3
WINDOW_CYCLES = 10
PAST_CROSSING = 1.15

# Bench parts beside the IP in the calibrated bench: each pad, and C0
PAD = 1e-12
SHUNT = 3e-12
SHUNT_Y = np.array([[1j * OMEGA * (PAD + SHUNT), -1j * OMEGA * SHUNT],
                    [-1j * OMEGA * SHUNT, 1j * OMEGA * (PAD + SHUNT)]])

# Detector ramp at XOUT, in V peak-to-peak
TRIP_LOW = 0.5
TRIP_HIGH = 1.0
TRIP_LEAD = 5e-6
TRIP_CYCLES = 10
TRIP_BELOW = 0.095
TRIP_ABOVE = 0.02
TRIP_WIDEN = 0.05
TRIP_JUMP = 5e-6
SURVEY_RATE = 20e3   # V/s
SLOW_RATE = 3e3      # V/s

# Detector steps across AMP_LO's trips: hold, step up, hold, step down
STEP_BELOW = 0.8
STEP_ABOVE = 1.2
STEP_HOLD = 8e-6
STEP_EDGE = 20e-9

# Power-up run. The code's 1 us lag only smooths the steps: the core's bias
# settles in 7 to 11 us (startup bench), far inside the envelope's 0.5 ms.
# The run ends once VALID and AMP_LO have been high for SETTLE_TAUS of the
# crystal's own time constant 2 L1 / ESR (1.6 ms at 50 ohm): on runs held
# for five, the steady amplitude at 1.5 ms lay within 0.13 % of that at
# 2.7 ms at every corner (doc/cpu_time.rst).
# ngspice lowers trtol to 1 while XSPICE devices are present, which holds
# the steps near 2 ns; with it back at 7 (set xtrtol=7) the run took 0.8 of
# the time at 2 ns but moved the peak drive by up to 3 %, so the default
# stays.
POWERUP_STEP = 2e-9
SETTLE_TAUS = 3
BIAS_TAU = 1e-6
AVERAGE_TAU = 2e-6

# Search waits of the logic, in CAL_CLK cycles at 1 MHz, bit 4 first
CLOCK = 1e-6
BIT_WAITS = (800, 2500, 2100, 1700, 1300)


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


def core_circuit(code, env):
    """Deck text of the core alone at a code: bias, DAC, core and loads."""
    bits = "\n".join(
        f"VB{k} b{k}s 0 {env['vddd'] * ((code >> k) & 1):.4f}\nRB{k} b{k}s b{k} 1k"
        for k in range(5))
    return f"""\
.include {env['header']}
.include {env['netlist']}

VDDA  vdda 0 {env['vdd']}
IBIAS vdda ibias 10u
{bits}
XBIAS vdda ibias vbn 0 bias
XDAC  vbn b0 b1 b2 b3 b4 idac 0 idac
XCORE vdda 0 xin xout idac xo_core
XLOAD xin xout 0 xo_cload
"""


def linear_deck(code, circuit):
    return f"""\
model: two-port at code {code}, 25 MHz
{circuit}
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


def linear_fit(code, env, workdir, core=False):
    """Two-port of the IP, or of the core alone, at 25 MHz and its parts."""
    if core:
        log = simulate(linear_deck(code, core_circuit(code, env)),
                       f"core{code:02d}", workdir)
    else:
        log = simulate(linear_deck(code, calibrated.circuit(code, shunt=False, **env)),
                       f"linear{code:02d}", workdir)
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

def sweep_deck(code, drive_start, drive_stop, data, env):
    stop = calibrated.SETTLE + calibrated.RAMP
    return f"""\
model: core alone at code {code}, drive {drive_start * 1e3:.3f} to {drive_stop * 1e3:.3f} mA
{core_circuit(code, env)}
CPADI xin  0 {PAD}
CPADO xout 0 {PAD}
C0    xin xout {SHUNT}

* the calibrated bench's drive in place of the motional arm
BDRV xout nd I = ({drive_start} + ({drive_stop - drive_start})*min(max((time-{calibrated.SETTLE})/{calibrated.RAMP},0),1))
+ * min(time/{calibrated.SOFT},1) * cos(2*pi*{FREQ}*time)
VIS  nd xin 0

.control
set num_threads=1
save xin xout i(vis)
tran {calibrated.STEP} {stop} 0 {calibrated.STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} v(xin) v(xout) i(vis)
.endc
.end
"""


def sweep_windows(code, drive, y, env, workdir):
    """XIN amplitude, in-phase transconductance, XOUT phasor over XIN's phase
    and negative resistance, a row each window of a drive sweep on the core
    alone, with the calibrated bench's pads, C0 and drive.

    The drive current stands in for the motional arm, so the core's current
    at XOUT follows from the drive, the pad and C0; less the core's linear
    admittances it is its in-phase transconductance.
    """
    name = f"fit{code:02d}_{drive[0] * 1e6:.0f}"
    data = workdir / f"{name}.dat"
    simulate(sweep_deck(code, drive[0], drive[1], data.name, env), name, workdir)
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
                     vout / vin * abs(vin),
                     measure.negative_resistance(vin - vout, drive_current),
                     abs(drive_current)))
        start = stop
    return {key: np.array([r[k] for r in rows])
            for k, key in enumerate(("amplitude", "gain", "swing", "rneg", "drive"))}


def saturation_sweep(code, linear, esr, env, workdir):
    """The windows of one drive sweep at a code, up to a little past the
    amplitude where the negative resistance falls to the ESR. The drive range
    moves until the sweep crosses the ESR."""
    expected = 0.7 * (code / 11) ** 0.7
    low, high = SWEEP_SHARES
    for _ in range(SWEEP_ATTEMPTS):
        drive = [share * expected / calibrated.VPP_PER_MA * 1e-3
                 for share in (low, high)]
        windows = sweep_windows(code, drive, linear["y"], env, workdir)
        rneg = windows["rneg"]
        if np.all(rneg >= esr):
            low, high = 0.9 * high, 2 * high
        elif np.all(rneg < esr):
            low, high = 0.5 * low, 1.1 * low
        else:
            break
    below = np.nonzero(windows["rneg"] < esr)[0]
    if below.size == 0 or below[0] < 2:
        raise BenchError(f"code {code}: the fit sweep does not cross {esr} ohm "
                         "inside its windows")
    reach = PAST_CROSSING * windows["amplitude"][below[0]]
    used = windows["amplitude"] <= reach
    return {key: value[used] for key, value in windows.items()} | {"gm": linear["gm"]}


# ------------------------------------------------------------------------------
# The model in the calibrated bench's network
# ------------------------------------------------------------------------------

def model_admittance(model, load, code):
    """Two-port of the model core and the load capacitors at a code, with
    the transconductance left out."""
    feedback = 1 / model["rfb"] + 1j * OMEGA * model["cfb"]
    gout = model["gout_zero"] + model["gout_step"] * code
    cin = model["cin_zero"] + (model["cin_step"] + model["cin_curve"] * code) * code
    return load + np.array([
        [feedback + 1j * OMEGA * cin, -feedback],
        [-feedback, feedback + gout + 1j * OMEGA * model["cout"]]])


def model_gm(model, code):
    return model["gm_zero"] + (model["gm_step"] + model["gm_curve"] * code) * code


def model_law(model, code):
    """In-phase transconductance of the model's law at a code, against XIN
    amplitude and XOUT's swing (antiphase until the network gives it)."""
    gm = model_gm(model, code)
    isat = (model["isat_step"] + model["isat_curve"] * code) * code
    head = model["head_zero"] + model["head_step"] * code

    def gain(amplitude, swing):
        if swing is None:
            swing = -amplitude
        return corefit.core_gain(gm, isat, amplitude, swing, head, model["knee"])[0]
    return gain


def model_steady(model, load, code, esr):
    """The model's steady XOUT peak-to-peak and envelope time constant at a
    code, from its describing function in the calibrated bench's network."""
    y = model_admittance(model, load, code)
    law = model_law(model, code)

    def resistance(amplitude):
        return corefit.network(y, law, amplitude, SHUNT_Y)[0]

    amplitude = corefit.crossing(resistance, esr)
    if not 0 < amplitude < math.inf:
        return amplitude, None
    pp = 2 * amplitude * abs(corefit.network(y, law, amplitude, SHUNT_Y)[1])

    # tau = 2 L1 / (A dRneg/dA) at the equilibrium
    slope = (resistance(0.99 * amplitude) - resistance(1.01 * amplitude)) / 0.02
    return pp, 2 * L1 / slope if slope > 0 else None


# ------------------------------------------------------------------------------
# Detector and window trips on a slow envelope
# ------------------------------------------------------------------------------

def trip_deck(vmid, points, data, env):
    envelope = " ".join(f"{time:.6e} {pp:.5f}" for time, pp in points)
    return calibrated.detector_supplies(
        "model: AMP_LO and AMP_HI on a ramped XOUT envelope", env) + f"""\

* Norton drive of XOUT: 10 kohm parallel to the pin's 15.5 pF
.param zmag = {{1/sqrt(1e-8 + ({OMEGA})**2 * 15.5e-12**2)}}
VENV env 0 pwl({envelope})
VXDC xdc 0 {vmid}
RX   xdc xout 10k
CX   xout 0 15.5p
BX   0 xout I = v(env) / (2*zmag) * sin({OMEGA}*time)

{calibrated.DETECTOR_CELLS}CLO  amp_lo 0 5f
CHI  amp_hi 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save xout vpk vtl vth amp_lo amp_hi
tran 2n {points[-1][0]:.6e} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {data} v(xout) v(vpk) v(vtl) v(vth) v(amp_lo) v(amp_hi)
.endc
.end
"""


def trip_windows(points, name, vmid, env, workdir):
    """XOUT peak-to-peak, both flags and the hold node's mean less each
    threshold, a row each window of ten cycles."""
    data = workdir / f"{name}.dat"
    simulate(trip_deck(vmid, points, data.name, env), name, workdir)
    wave = measure.read_wrdata(data, ["v(xout)", "v(vpk)", "v(vtl)", "v(vth)",
                                      "v(amp_lo)", "v(amp_hi)"])
    t = wave["time"]
    width = TRIP_CYCLES / FREQ
    high = 0.5 * env["vddd"]
    rows = []
    for start in np.arange(points[1][0], t[-1] - width, width):
        middle = start + 0.5 * width
        inside = (t >= start) & (t <= start + width)
        rows.append((middle,
                     measure.peak_to_peak(t, wave["v(xout)"], start, start + width),
                     np.interp(middle, t, wave["v(amp_lo)"]) > high,
                     np.interp(middle, t, wave["v(amp_hi)"]) > high,
                     float(np.mean(wave["v(vpk)"][inside] - wave["v(vtl)"][inside])),
                     float(np.mean(wave["v(vpk)"][inside] - wave["v(vth)"][inside]))))
    rows = np.array(rows)
    return (rows[:, 0], rows[:, 1],
            {"lo": rows[:, 2] > 0.5, "hi": rows[:, 3] > 0.5},
            {"lo": rows[:, 4], "hi": rows[:, 5]})


def threshold_time(middle, difference):
    """Time at which the hold node's mean first rises through a threshold on
    an up ramp, interpolated between windows, or None."""
    try:
        return float(measure.crossings(middle, difference, 0.0)[0])
    except ValueError:  # no rising crossing
        return None


def envelope_at(points, t):
    """The drive's envelope (the unloaded source's peak-to-peak) at time t."""
    times, levels = zip(*points)
    return float(np.interp(t, times, levels))


def trip_fit(vmid, env, workdir):
    """Trips at XOUT on a slow envelope.

    A quick rising survey finds where the hold node's mean meets each
    threshold. The comparators' flags come late there by their input filter
    and delay (4 to 5 us, about 0.1 Vpp at 20 mV/us), while the hold node
    lags the envelope only by its attack. Each comparator then gets a slow
    triangle in the drive's envelope from TRIP_BELOW below that level to
    TRIP_ABOVE above it and back, which spans its rise and its fall at
    3 mV/us. The envelope is the unloaded source's, 2 to 3 % above XOUT's
    own peak-to-peak, so the triangle is placed in its terms and the trips
    are read from XOUT. Where a rise or a fall is missed, that triangle is
    run again TRIP_WIDEN wider on that side.
    """
    survey = [(0.0, TRIP_LOW), (TRIP_LEAD, TRIP_LOW),
              (TRIP_LEAD + (TRIP_HIGH - TRIP_LOW) / SURVEY_RATE, TRIP_HIGH)]
    middle, pp, _, difference = trip_windows(survey, "trips_survey", vmid, env,
                                             workdir)
    trips = {"swept_pp": float(pp.max())}
    levels = {}
    for name in ("lo", "hi"):
        trips[f"{name}_rise"] = trips[f"{name}_fall"] = None
        t = threshold_time(middle, difference[name])
        levels[name] = None if t is None else envelope_at(survey, t)
        if t is not None:
            print(f"amp_{name}_threshold_pp = {np.interp(t, middle, pp):.4f}")
    below = {name: TRIP_BELOW for name in levels}
    above = {name: TRIP_ABOVE for name in levels}
    for attempt in range(2):
        points, segments = [], []
        for name, level in levels.items():
            if level is None or None not in (trips[f"{name}_rise"],
                                             trips[f"{name}_fall"]):
                continue
            low, high = (1 - below[name]) * level, (1 + above[name]) * level
            ramp = (high - low) / SLOW_RATE
            if not points:
                points = [(0.0, low), (TRIP_LEAD, low)]
            else:
                points.append((points[-1][0] + TRIP_JUMP, low))
            top = points[-1][0] + ramp
            points += [(top, high), (top + ramp, low)]
            segments.append((name, points[-3][0], top, top + ramp))
        if not segments:
            break
        middle, pp, flags, _ = trip_windows(points, f"trips_slow{attempt}", vmid,
                                            env, workdir)
        for name, start, top, stop in segments:
            up = (middle > start) & (middle < top)
            down = (middle > top) & (middle < stop)
            trips[f"{name}_rise"] = measure.rise_level(pp[up], flags[name][up])
            trips[f"{name}_fall"] = measure.fall_level(pp[down], flags[name][down])
            if trips[f"{name}_rise"] is None:
                above[name] += TRIP_WIDEN
            if trips[f"{name}_fall"] is None:
                below[name] += TRIP_WIDEN
    # A flag whose threshold the hold node never met is out of the model's
    # reach, as on the transistors; one whose rise or fall the triangles
    # missed leaves nothing to model.
    for name, level in levels.items():
        if level is not None and None in (trips[f"{name}_rise"],
                                          trips[f"{name}_fall"]):
            raise BenchError(f"AMP_{name.upper()}: the hold node met its "
                             f"threshold, but the flag's rise or fall was not "
                             f"seen between {(1 - below[name]) * level:.4f} and "
                             f"{(1 + above[name]) * level:.4f} Vpp of drive")
    return trips


def step_fit(vmid, trips, env, workdir):
    """The window model's follower and filter from the detector's response
    to an envelope step up across AMP_LO's rise and back down.

    The hold node's rise gives the attack, its slope on the way down the
    droop (over the detector's gain, so in XOUT peak volts), and AMP_LO's
    fall after the step down the comparator's input filter.
    """
    rise = trips["lo_rise"]
    fall = trips["lo_fall"] if trips["lo_fall"] is not None else rise
    if rise is None:
        return None
    low, high = STEP_BELOW * fall, STEP_ABOVE * rise
    up, down = STEP_HOLD, 2 * STEP_HOLD
    points = [(0.0, low), (up, low), (up + STEP_EDGE, high),
              (down, high), (down + STEP_EDGE, low), (3 * STEP_HOLD, low)]
    name = "steps"
    data = workdir / f"{name}.dat"
    simulate(trip_deck(vmid, points, data.name, env), name, workdir)
    wave = measure.read_wrdata(data, ["v(xout)", "v(vpk)", "v(amp_lo)"])
    t = wave["time"]
    settle = 2e-6
    levels = {}
    for key, end in (("low", up), ("high", down)):
        levels[key] = (0.5 * measure.peak_to_peak(t, wave["v(xout)"], end - settle, end),
                       float(np.mean(wave["v(vpk)"][(t > end - settle) & (t < end)])))
    return corefit.window_fit(t, wave["v(vpk)"], wave["v(amp_lo)"] > 0.5 * env["vddd"],
                              levels, up + STEP_EDGE, down + STEP_EDGE, fall)


# ------------------------------------------------------------------------------
# Power-up on the model with the crystal and the logic
# ------------------------------------------------------------------------------

def powerup_deck(model, window, esr, temp, run, data, env):
    # Thermal amplitude of the motional arm: kT per mode, as a peak voltage
    vpre = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / C1)
    release = run["reset_ms"] * 1e-3 if run["reset_ms"] else 1e-6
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
+ head_zero={model['head_zero']:.6f} head_step={model['head_step']:.6e} knee={model['knee']:.6f}
+ gout_zero={model['gout_zero']:.6e} gout_step={model['gout_step']:.6e} rfb={model['rfb']:.6e}
+ cin_zero={model['cin_zero']:.6e} cin_step={model['cin_step']:.6e} cin_curve={model['cin_curve']:.6e}
+ cout={model['cout']:.6e} cfb={model['cfb']:.6e}
+ vmid={model['vmid']:.6f} tbias={BIAS_TAU} taverage={AVERAGE_TAU}
XLOAD xin xout 0 xo_cload
CPADI xin  0 1p
CPADO xout 0 1p
XXTAL xin xout crystal r1={esr} vpre={vpre:.6e}

* amplitude window model
NWIN  xout amp_lo amp_hi window
.model window amp_window_model vlogic={vddd}
+ lo_rise={window['lo_rise']:.6f} lo_fall={window['lo_fall']:.6f}
+ hi_rise={window['hi_rise']:.6f} hi_fall={window['hi_fall']:.6f}
+ tattack={window['tattack']:.4e} droop={window['droop']:.4e} tfilter={window['tfilter']:.4e}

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
BHOLD 0 held I = (v(valid) > {0.5 * vddd} && v(amp_lo) > {0.5 * vddd}) ? {1 / run['hold']:.6e} : -1e6 * v(held)
CHOLD held 0 1
RHOLD held 0 1e12
BSEEN 0 seen I = v(valid) > {0.5 * vddd} ? 1e6 : 0
CSEEN seen 0 1
RSEEN seen 0 1e12
BNONE none 0 V = (time > {run['no_valid']:.6e} && v(seen) < 0.5) ? 1 : 0

.options method=trap interp
.control
pre_osdi {env['root']}/build/model/xo_core_model.osdi
pre_osdi {env['root']}/build/model/amp_window_model.osdi
set num_threads=1
save held none ms mp amp_lo amp_hi valid fail l0 l1 l2 l3 l4
stop when v(held) > 1
stop when v(none) > 0.5
tran 1u {run['stop']:.6e} 0 {run['step']:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ms) v(mp) v(amp_lo) v(amp_hi) v(valid) v(fail) v(l0) v(l1) v(l2) v(l3) v(l4)
.endc
.end
"""


def powerup(model, window, esr, temp, run, env, workdir):
    data = workdir / "powerup.dat"
    simulate(powerup_deck(model, window, esr, temp, run, data.name, env),
             "powerup", workdir)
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


def search_trials(t, code, valid, clock=CLOCK, waits=BIT_WAITS):
    """The five trials of the search that ends at VALID's first rise, bit 4
    first: trial code, length in clock cycles, whether it ended before its
    wait, and whether its bit was kept clear. None when VALID never rose."""
    t, code, valid = np.asarray(t), np.asarray(code), np.asarray(valid, dtype=bool)
    if not (t.size == code.size == valid.size) or t.size < 2:
        raise ValueError("time, code and VALID must be equal, non-trivial series")
    rises = np.nonzero(~valid[:-1] & valid[1:])[0] + 1
    if rises.size == 0:
        return None
    end = rises[0]
    starts = np.nonzero((code[:-1] == 31) & (code[1:] == 15))[0] + 1
    starts = starts[starts <= end]
    if starts.size == 0:
        raise ValueError("no search from code 31 before VALID rose")
    changes = [k for k in np.nonzero(np.diff(code) != 0)[0] + 1
               if starts[-1] < k < end]
    bounds = [starts[-1]] + changes + [end]
    if len(bounds) != 6:
        raise ValueError(f"{len(bounds) - 1} trials between the search's start "
                         "and VALID, not 5")
    trials = []
    for index, bit in enumerate(range(4, -1, -1)):
        first, last = bounds[index], bounds[index + 1]
        cycles = int(round((t[last] - t[first]) / clock))
        after = int(code[last])
        trials.append({"bit": bit, "code": int(code[first]), "cycles": cycles,
                       "early": cycles < waits[index] - 1,
                       "kept": not (after >> bit) & 1})
    return trials


def report_trip(name, value, swept):
    if value is None:
        print(f"{name}_pp: not seen up to {swept:.4f} Vpp, beyond the sweep")
    else:
        print(f"{name}_pp = {value:.4f}")


def window_parameters(trips, steps):
    """Trips and follower of the window model. The trips are referred to the
    follower's held level, which lies below the crest, so the model's flags
    toggle where the transistors' do; a trip never seen is put out of reach,
    so the model never raises that flag."""
    follower = (steps if steps is not None else
                {"tattack": 0.3e-6, "droop": 60e3, "tfilter": 1e-6})
    window = {key: follower[key] for key in ("tattack", "droop", "tfilter")}
    never = 10.0 * trips["swept_pp"]
    levels = {"lo_rise": trips["lo_rise"], "hi_rise": trips["hi_rise"]}
    levels["lo_fall"] = trips["lo_fall"] if trips["lo_fall"] is not None else levels["lo_rise"]
    levels["hi_fall"] = trips["hi_fall"] if trips["hi_fall"] is not None else levels["hi_rise"]
    for key, pp in levels.items():
        window[key] = never if pp is None else 2 * corefit.held_level(
            pp / 2, window["tattack"], window["droop"])
    return window


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--esr", type=float, default=50.0)
    parser.add_argument("--stop-ms", type=float, default=30.0)
    parser.add_argument("--no-valid-ms", type=float, default=16.0)
    parser.add_argument("--reset-ms", type=float, default=0.0,
                        help="RST_N held low this long")
    parser.add_argument("--step-ns", type=float, default=POWERUP_STEP * 1e9,
                        help="largest time step of the power-up run")
    parser.add_argument("--no-agreement", action="store_true")
    args = parser.parse_args()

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

    # ---------------------------------------------------------------- fit
    linear = {code: linear_fit(code, env, workdir) for code in FIT_CODES}
    core = {code: linear_fit(code, env, workdir, core=True) for code in FIT_CODES}
    sweeps = {code: saturation_sweep(code, core[code], args.esr, env, workdir)
              for code in FIT_CODES}
    alone = corefit.fit_saturation(sweeps, headroom=False)
    law = corefit.fit_saturation(sweeps)

    model = dict(zip(("gm_curve", "gm_step", "gm_zero"), np.polyfit(
        FIT_CODES, [core[c]["gm"] for c in FIT_CODES], 2)))
    model |= dict(zip(("cin_curve", "cin_step", "cin_zero"), np.polyfit(
        FIT_CODES, [linear[c]["cin"] for c in FIT_CODES], 2)))
    model |= dict(zip(("gout_step", "gout_zero"), np.polyfit(
        FIT_CODES, [linear[c]["gout"] for c in FIT_CODES], 1)))
    for key in ("rfb", "cout", "cfb", "vmid"):
        model[key] = float(np.mean([linear[c][key] for c in FIT_CODES]))
    load = linear[FIT_CODES[-1]]["load"]

    # isat through the origin: no bias, no current
    codes = np.array(FIT_CODES, dtype=float)
    (model["isat_step"], model["isat_curve"]), *_ = np.linalg.lstsq(
        np.column_stack([codes, codes ** 2]),
        np.array([law["isat"][c] for c in FIT_CODES]), rcond=None)
    model["head_zero"], model["head_step"] = law["headroom"]
    model["knee"] = law["knee"]

    for code in FIT_CODES:
        print(f"fit_code_{code}_gm_ms = {linear[code]['gm'] * 1e3:.4f}")
        print(f"fit_code_{code}_isat_ua = {law['isat'][code] * 1e6:.3f}")
        print(f"fit_code_{code}_windows = {sweeps[code]['amplitude'].size}")
        print(f"fit_code_{code}_tanh_error_pct = {alone['error_pct'][code]:.2f}")
        print(f"fit_code_{code}_current_error_pct = {law['error_pct'][code]:.2f}")
    for key, scale, unit in (("gout_zero", 1e6, "us"), ("gout_step", 1e6, "us"),
                             ("rfb", 1e-6, "mohm"), ("cin_zero", 1e15, "ff"),
                             ("cin_step", 1e15, "ff"), ("cin_curve", 1e15, "ff"),
                             ("cout", 1e15, "ff"),
                             ("cfb", 1e15, "ff"), ("vmid", 1, "v"),
                             ("head_zero", 1, "v"), ("head_step", 1e3, "mv"),
                             ("knee", 1, "v")):
        print(f"model_{key}_{unit} = {model[key] * scale:.4f}")

    # the model's own steady amplitude and envelope time constant per code
    for code in PRINT_CODES:
        pp, tau = model_steady(model, load, code, args.esr)
        print(f"model_pp_code_{code} = {pp:.4f}")
        if tau is not None:
            print(f"model_tau_us_code_{code} = {tau * 1e6:.1f}")

    # ---------------------------------------------------------------- trips
    trips = trip_fit(model["vmid"], env, workdir)
    for name in ("lo_rise", "lo_fall", "hi_rise", "hi_fall"):
        report_trip(f"amp_{name}", trips[name], trips["swept_pp"])
    steps = step_fit(model["vmid"], trips, env, workdir)
    if steps is None:
        print("window_steps: AMP_LO never rose, so the follower keeps its defaults")
    else:
        print(f"detector_gain = {steps['gain']:.4f}")
        print(f"detector_attack_ns = {steps['attack_s'] * 1e9:.1f}")
        print(f"detector_droop_mv_us = {steps['droop'] * 1e-3 * steps['gain']:.2f}")
        print(f"amp_lo_step_delay_us = {steps['lo_delay_s'] * 1e6:.3f}")
        print(f"window_tattack_ns = {steps['tattack'] * 1e9:.2f}")
        print(f"window_droop_v_ms = {steps['droop'] * 1e-3:.2f}")
        print(f"window_tfilter_us = {steps['tfilter'] * 1e6:.3f}")
    window = window_parameters(trips, steps)
    for name in ("lo_rise", "lo_fall", "hi_rise", "hi_fall"):
        print(f"window_{name}_held_pp = {window[name]:.4f}")

    # ---------------------------------------------------------------- power-up
    run = {"stop": args.stop_ms * 1e-3, "hold": SETTLE_TAUS * 2 * L1 / args.esr,
           "no_valid": args.no_valid_ms * 1e-3, "reset_ms": args.reset_ms,
           "step": args.step_ns * 1e-9}
    result = powerup(model, window, args.esr, temp, run, env, workdir)
    t, code, valid = result["time"], result["code"], result["valid"]
    length_ms = t[-1] * 1e3
    frozen = frozen_time(t, code, valid)
    if frozen is None:
        print(f"frozen_ms = {length_ms:.3f}")
        print(f"frozen_ms: VALID was not high at the end of the {length_ms:.3f} ms "
              "run, so the figure is a lower bound")
    else:
        print(f"frozen_ms = {frozen * 1e3:.3f}")
        print(f"valid_ms = {t[np.nonzero(valid)[0][0]] * 1e3:.3f}")
    trials = search_trials(t, code, valid)
    for trial in trials or []:
        print(f"bit_{trial['bit']}_trial = code {trial['code']}, "
              f"{trial['cycles']} cycles, "
              f"{'ended early' if trial['early'] else 'full wait'}, "
              f"bit {'kept' if trial['kept'] else 'set again'}")
    settled = bool(valid[-1] and result["amp_lo"][-1])
    print(f"run_ms = {length_ms:.3f}")
    print(f"run_settled = {int(settled)}")
    print(f"frozen_code = {int(code[-1])}")
    steady = float(np.mean(result["pp"][t > t[-1] - 50e-6]))
    print(f"model_xout_pp = {steady:.4f}")
    print(f"drive_peak_uw = {result['drive_uw'].max():.2f}")
    if args.reset_ms:
        held = t <= args.reset_ms * 1e-3
        print(f"drive_reset_uw = {result['drive_uw'][held][-1]:.2f}")
        print(f"reset_xout_pp = {result['pp'][held][-1]:.4f}")
    start = code == 31
    if start.any():
        print(f"drive_peak_start_uw = {result['drive_uw'][start].max():.2f}")
        over = result["drive_uw"] > 100.0
        print(f"drive_over_100uw_ms = {np.count_nonzero(over) * 1e-3:.3f}")
    else:
        print("drive_peak_start_uw: code 31 not seen")

    if args.no_agreement:
        return 0

    # ---------------------------------------------------------------- agreement
    # A transistor run of its own at the frozen code, the calibrated bench's
    # method; the fit sweeps are never reused for it, and only set the first
    # drive guess (XOUT per mA of drive at the middle fit code's crossing).
    # Without VALID there is no frozen code, so amplitude_error_pct is not
    # printed and the agreement row fails for want of its figure.
    if frozen is None:
        print("amplitude_error_pct: not measured, VALID never rose, so there "
              "is no frozen code to run on the transistors")
        return 0
    middle = sweeps[FIT_CODES[1]]
    calibrated.VPP_PER_MA = float(2 * abs(middle["swing"][-1]) / (middle["drive"][-1] * 1e3))
    final = int(code[-1])
    if final in FIT_CODES:
        print(f"transistor_run: code {final} is a fit code; the comparison "
              "below is still a run of its own")
    # Both amplitudes are twice XOUT's fundamental: the transistors' XOUT
    # clips near VSS, so its peak-to-peak runs about 5 % above that, and the
    # model's probe takes the rms of a near sine.
    run = calibrated.steady_state(final, max(steady, 0.3), env, workdir, vddd)
    transistor = run["xout_fundamental_pp"]
    print(f"transistor_xout_pp = {run['xout_pp']:.4f}")
    print(f"transistor_fundamental_pp = {transistor:.4f}")
    error = 100 * abs(steady - transistor) / transistor
    print(f"amplitude_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.0f}")
