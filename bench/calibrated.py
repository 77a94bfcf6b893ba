#!/usr/bin/env python3
# ==============================================================================
# calibrated.py -- successive-approximation search on the transistor circuit
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from nevtal import measure

FREQ = 25e6
ESR = 50.0
WINDOW_CYCLES = 10
SETTLE = 8e-6
RAMP = 12e-6
SOFT = 4e-6
STEP = 1.6e-9
ATTEMPTS = 4

# XOUT peak-to-peak per mA of drive, a first guess that each run refines
VPP_PER_MA = 0.6

# AMP_LO's fall at the search's rate, on the detector cells alone; rates in
# volts peak-to-peak at XOUT per second
HARMONICS     = 5
DETECTOR_STEP = 2e-9
SEARCH_RATE   = 300.0
LOCATE_RATE   = 3e3
APPROACH_RATE = 10e3
HOLD          = 15e-6
GUARD         = 30e-6


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def circuit(code, root, header, netlist, vdd, vddd, shunt=True):
    """Deck text of the IP at a code; shunt=False leaves out the pads and C0,
    which the model bench adds on its own side."""
    bits = "\n".join(
        f"VB{k} b{k}s 0 {vddd * ((code >> k) & 1):.4f}\nRB{k} b{k}s b{k} 1k"
        for k in range(5))
    pads = ("CPADI xin  0 1p\nCPADO xout 0 1p\nC0    xin xout 3p" if shunt
            else "* pads and C0 left out")
    return f"""\
.include {header}
.include {netlist}
.include {root}/design/nevtal.sp

* supplies and bench bias
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
IBIAS vdda ibias 10u

* code pins through the logic's output resistance
{bits}

* IP, pads, crystal shunt capacitance and loads
XDUT  vdda vddd 0 ibias xin xout b0 b1 b2 b3 b4 amp_lo amp_hi clk nevtal
{pads}
CCLK  clk 0 0.2p
CLO   amp_lo 0 5f
CHI   amp_hi 0 5f
"""


def transient_deck(code, drive_start, drive_stop, data, env):
    stop = SETTLE + RAMP
    return f"""\
calibrated: code {code}, drive {drive_start * 1e3:.3f} to {drive_stop * 1e3:.3f} mA
{circuit(code, **env)}
* motional arm replaced by a 25 MHz current, soft start, hold, ramp up
* The drive ramps up because the peak detector follows a rising amplitude at
* once but a falling one only at its droop rate, which would hold AMP_LO high.
.param ia={drive_start} ib={drive_stop}
BDRV xout nd I = (ia + (ib-ia)*min(max((time-{SETTLE})/{RAMP},0),1))
+ * min(time/{SOFT},1) * cos(2*pi*{FREQ}*time)
VIS  nd xin 0

.control
set num_threads=1
save xin xout amp_lo amp_hi i(vis) i(vdda) i(vddd)
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} v(xin) v(xout) v(amp_lo) v(amp_hi) i(vis) i(vdda) i(vddd)
.endc
.end
"""


def noise_deck(code, data, env):
    return f"""\
calibrated: noise at code {code}, motional arm removed
{circuit(code, **env)}
IINJ xout xin dc 0 ac 1
.options sparse

* no save list: under one, ngspice keeps no noise vectors
.control
set num_threads=1
ac lin 1 {FREQ} {FREQ}
let gain_in = mag(v(xdut.xbuf.in) / v(xout))
let gain_stage = mag(v(xdut.xbuf.stage1) / v(xout))
echo "gain_in = $&gain_in"
echo "gain_stage = $&gain_stage"
set wr_singlescale
set wr_vecnames

* XOUT alone, then the whole estimate at the buffer's first stage
noise v(xout) iinj lin 801 4.9e6 45.1e6
setplot noise1
wrdata {data}_xout onoise_spectrum
noise v(xdut.xbuf.stage1) iinj lin 801 4.9e6 45.1e6
setplot noise3
wrdata {data} onoise_spectrum
.endc
.end
"""


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(text, name, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()
              or "timestep too small" in line]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed: {detail}")
    return log


def sweep(code, drive_start, drive_stop, env, workdir, vddd, record=None):
    """Windows of one drive sweep; record, where given, collects the data
    file and the windows."""
    name = f"code{code:02d}_{drive_start * 1e6:.0f}"
    data = workdir / f"{name}.dat"
    simulate(transient_deck(code, drive_start, drive_stop, data.name, env),
             name, workdir)
    rows = windows(data, vddd)
    if record is not None:
        record.append((data, rows))
    return rows


def windows(data, vddd):
    """One row a window of ten cycles on the drive ramp of one sweep: middle
    time, negative resistance, XOUT peak-to-peak, AMP_LO, AMP_HI, VDDA and
    VDDD currents, drive current, whether AMP_LO has settled, and twice the
    amplitude of XOUT's fundamental."""
    wave = measure.read_wrdata(data, ["v(xin)", "v(xout)", "v(amp_lo)",
                                      "v(amp_hi)", "i(vis)", "i(vdda)",
                                      "i(vddd)"])
    t = wave["time"]
    period = 1.0 / FREQ
    starts = np.arange(SETTLE, SETTLE + RAMP - WINDOW_CYCLES * period,
                       WINDOW_CYCLES * period)
    rows = []
    for start in starts:
        stop = start + WINDOW_CYCLES * period
        v = measure.fundamental(t, wave["v(xin)"] - wave["v(xout)"], FREQ,
                                start, stop)
        i = measure.fundamental(t, wave["i(vis)"], FREQ, start, stop)
        middle = 0.5 * (start + stop)
        inside = (t >= start) & (t <= stop)
        rows.append((
            middle,
            measure.negative_resistance(v, i),
            measure.peak_to_peak(t, wave["v(xout)"], start, stop),
            float(np.interp(middle, t, wave["v(amp_lo)"]) > 0.5 * vddd),
            float(np.interp(middle, t, wave["v(amp_hi)"]) > 0.5 * vddd),
            -float(np.mean(wave["i(vdda)"][inside])),
            -float(np.mean(wave["i(vddd)"][inside])),
            abs(i),
            2 * abs(measure.fundamental(t, wave["v(xout)"], FREQ, start, stop)),
        ))
    # The XOUT bias shifts as the drive comes on and steps the detector
    # through its coupling capacitor, so AMP_LO can be high for a few
    # microseconds at the start of the ramp. Windows up to its last fall are
    # not used.
    rows = np.array(rows)
    return np.column_stack([rows[:, :8], measure.settled(rows[:, 3] > 0.5), rows[:, 8]])


def trip(rows, column):
    """XOUT peak-to-peak where a flag rises on the up ramp, or None."""
    return measure.rise_level(rows[:, 2], rows[:, column] > 0.5)


def steady_state(code, guess_pp, env, workdir, vddd, flag=True):
    """Amplitude where the fundamental's negative resistance equals the ESR.

    Every window of every attempt at this code is pooled and sorted by
    amplitude, so a crossing that falls between two attempts is still found.
    A crossing whose AMP_LO is undecided gets one more sweep that starts
    below it, unless flag is False (the amplitude alone is wanted; AMP_LO's
    state is then None where undecided).
    """
    global VPP_PER_MA
    low, high = 0.8 * guess_pp, 1.3 * guess_pp
    rises = []
    sweeps = []
    for _ in range(ATTEMPTS):
        rows = sweep(code, low / VPP_PER_MA * 1e-3, high / VPP_PER_MA * 1e-3,
                     env, workdir, vddd, sweeps)
        rises.append(trip(rows, 3))
        table = np.concatenate([found for _, found in sweeps])
        table = table[np.argsort(table[:, 2])]
        rneg = table[:, 1]
        if np.all(rneg >= ESR):
            low, high = 0.9 * high, 1.6 * high
            continue
        if np.all(rneg < ESR):
            low, high = 0.6 * low, 1.1 * low
            continue

        # largest amplitude still above the ESR, and its neighbour above it
        k = np.nonzero(rneg >= ESR)[0][-1]
        if k == len(table) - 1:
            low, high = 0.9 * high, 1.6 * high
            continue
        share = (rneg[k] - ESR) / (rneg[k] - rneg[k + 1])
        point = table[k] + share * (table[k + 1] - table[k])
        VPP_PER_MA = point[2] / (point[7] * 1e3)
        amp_lo = measure.flag_state(table[:, 2], table[:, 3] > 0.5,
                                    table[:, 8] > 0.5, point[2])
        if amp_lo is None and flag:
            low, high = 0.8 * point[2], 1.1 * point[2]
            continue
        return {
            "code": code,
            "xout_pp": float(point[2]),
            "xout_fundamental_pp": float(point[9]),
            "amp_lo": amp_lo,
            "power_mw": float((point[5] * env["vdd"] + point[6] * vddd) * 1e3),
            "drive_a": float(point[7]),
            "drive_uw": float(point[7] ** 2 * ESR / 2 * 1e6),
            "lo_trip": next((r for r in rises if r is not None), None),
            "hi_trip": trip(rows, 4),
            "sweeps": sweeps,
        }
    raise BenchError(f"code {code}: no steady state with a settled AMP_LO "
                     f"within {ATTEMPTS} drive windows")


def lo_rise(state, env, workdir, vddd):
    """AMP_LO's rise at one code from its own up ramps, with one more ramp
    from 0.7 of the steady drive where they missed it, or None."""
    if state["lo_trip"] is not None:
        return state["lo_trip"]
    drive = state["drive_a"]
    return trip(sweep(state["code"], 0.7 * drive, 1.05 * drive, env, workdir,
                      vddd), 3)


def xout_shape(state):
    """Mean and unit shape of XOUT at one code, averaged over the windows of
    its sweeps at or below its steady amplitude."""
    means, shapes = [], []
    for data, rows in state["sweeps"]:
        wave = measure.read_wrdata(data, ["v(xout)"])
        for row in rows[rows[:, 2] <= state["xout_pp"]]:
            start = row[0] - 0.5 * WINDOW_CYCLES / FREQ
            mean, phasors = measure.harmonics(
                wave["time"], wave["v(xout)"], FREQ, start,
                start + WINDOW_CYCLES / FREQ, HARMONICS)
            means.append(mean)
            shapes.append(measure.unit_shape(phasors))
    if not shapes:
        raise BenchError(f"code {state['code']}: no window at or below its "
                         f"steady amplitude")
    return float(np.mean(means)), measure.unit_shape(np.mean(shapes, axis=0))


def detector_supplies(title, env):
    """Deck text of a title, the corner's models and netlist, both supplies
    and the bias cell, ahead of the detector and comparator cells."""
    return f"""\
{title}
.include {env['header']}
.include {env['netlist']}

VDDA  vdda 0 {env['vdd']}
VDDD  vddd 0 {env['vddd']}
IBIAS vdda ibias 10u
XBIAS vdda ibias vbn 0 bias
"""


# The detector and comparator cells, wired as in design/nevtal.sp
DETECTOR_CELLS = """\
XPK   vdda 0 vbn xout vpk vtl vth pkdet
XCMP  vdda vddd 0 vbn vpk vtl vth amp_lo amp_hi wincomp
"""


def detector_deck(mean, shape, schedule, data, env):
    """Deck text of the bias, detector and comparator cells, wired as in
    design/nevtal.sp, with XOUT driven by a code's own waveform scaled to a
    peak-to-peak schedule."""
    points = ", ".join(f"{t:.6e}, {level:.6f}" for t, level in zip(*schedule))
    terms = "\n".join(
        f"+ {'(' if k == 1 else '+'} {abs(c):.6e}*cos({k}*2*pi*{FREQ}*time"
        f" + ({np.angle(c):.6f}))" for k, c in enumerate(shape, start=1))
    return detector_supplies("calibrated: AMP_LO fall at the search's rate",
                             env) + DETECTOR_CELLS + f"""\
CWVB  vbn 0 40f
CLO   amp_lo 0 15f
CHI   amp_hi 0 15f

* XOUT as the core drives it, its peak-to-peak following the schedule
BXOUT xout 0 V = {mean:.6f} + pwl(time, {points}) *
{terms} )

.control
set num_threads=1
save amp_lo
tran {DETECTOR_STEP} {schedule[0][-1]:.6e} 0 {DETECTOR_STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} v(amp_lo)
.endc
.end
"""


def detector_fall(mean, shape, schedule, t_from, name, env, workdir):
    """XOUT peak-to-peak at AMP_LO's first fall after t_from on the detector
    cells, or None; raises if AMP_LO is low when the schedule starts to fall."""
    data = workdir / f"{name}.dat"
    simulate(detector_deck(mean, shape, schedule, data.name, env), name,
             workdir)
    wave = measure.read_wrdata(data, ["v(amp_lo)"])
    flag = wave["v(amp_lo)"]
    held = schedule[0][2]
    if np.interp(held, wave["time"], flag) < 0.5 * env["vddd"]:
        raise BenchError(f"{name}: AMP_LO low at {schedule[1][2]:.4f} Vpp "
                         f"before the fall")
    return measure.level_at_fall(wave["time"], flag, 0.5 * env["vddd"],
                                 t_from, *schedule)


def search_fall(state, env, workdir):
    """AMP_LO's fall at one code for an envelope falling at the search's
    rate, and the crest ratio of the code's waveform; the fall is None where
    not found.

    The search meets the fall at 0.02 to 0.3 mV/us at XOUT, while the core's
    self-bias and the detector's coupling settle within microseconds, so the
    core's waveform at each amplitude is its steady one. The detector cells
    are therefore driven with the code's own waveform alone. Each run holds
    the steady amplitude until AMP_LO has risen from rest behind the ripple
    filters (about 8 us). A ramp at 3 mV/us locates the fall, which the
    detector's lag puts a few per cent low there, and a second ramp crosses
    the band above it at 0.3 mV/us. A fall within 30 us of the slow ramp's
    start is not taken, because the detector needs that long to settle onto
    the slow ramp.
    """
    mean, shape = xout_shape(state)
    top = state["xout_pp"]
    start = [0.0, 2e-6, HOLD]
    rough = None
    for depth in (0.75, 0.55):
        low = depth * top
        schedule = (np.array(start + [HOLD + (top - low) / LOCATE_RATE]),
                    np.array([0.0, top, top, low]))
        rough = detector_fall(mean, shape, schedule, HOLD, "fall_locate", env,
                              workdir)
        if rough is not None:
            break
    if rough is None:
        return None, measure.crest_ratio(shape)

    band = (1.005, 1.07)
    for attempt in range(3):
        upper = min(band[1] * rough, top)
        lower = band[0] * rough
        if upper <= lower:
            break
        slow = HOLD + (top - upper) / APPROACH_RATE
        schedule = (np.array(start + [slow, slow + (upper - lower) / SEARCH_RATE]),
                    np.array([0.0, top, top, upper, lower]))
        name = f"fall_search{attempt}"
        early = detector_fall(mean, shape, schedule, HOLD, name, env, workdir)
        if early is None:
            band = (band[0] - 0.03, band[0] + 0.01)
        elif early > upper - GUARD * SEARCH_RATE:
            band = (band[1] - 0.03, band[1] + 0.05)
        else:
            return early, measure.crest_ratio(shape)
    return None, measure.crest_ratio(shape)


def guess(results, code):
    """XOUT peak-to-peak expected at a code, from the last two codes run.

    The amplitude goes roughly as a power of the code, between 0.5 and 1.5
    over the corners, so the power is taken from the last two codes run
    (results holds the codes in the order they were run).
    """
    runs = list(results.values())
    if not runs:
        return 0.75 * (code / 15)
    last = runs[-1]
    power = 0.8
    if len(runs) >= 2:
        before = runs[-2]
        power = (np.log(last["xout_pp"] / before["xout_pp"])
                 / np.log(last["code"] / before["code"]))
        power = float(np.clip(power, 0.5, 1.5))
    return last["xout_pp"] * (code / last["code"]) ** power


# ------------------------------------------------------------------------------
# Search, power and noise
# ------------------------------------------------------------------------------

def main():
    root = Path.cwd()
    workdir = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    env = {"root": root, "header": setting("SIGNOFF_HEADER"),
           "netlist": setting("SIGNOFF_NETLIST"), "vdd": vdd, "vddd": vddd}
    diagnostics = not os.environ.get("SIGNOFF_SEED")

    results = {}

    def run(code):
        results[code] = steady_state(code, guess(results, code), env, workdir,
                                     vddd)
        return results[code]

    result = 31
    for bit in range(4, -1, -1):
        trial = result & ~(1 << bit)
        if trial == 0:
            continue
        state = run(trial)
        print(f"trial_{bit} = {trial}")
        print(f"trial_{bit}_xout_pp = {state['xout_pp']:.4f}")
        if state["amp_lo"]:
            result = trial

    if result not in results:
        run(result)
    frozen = results[result]

    if diagnostics:
        for neighbour, label in ((result - 1, "below"), (result + 1, "above")):
            if 1 <= neighbour <= 31:
                if neighbour not in results:
                    run(neighbour)
                print(f"xout_pp_code_{label} = "
                      f"{results[neighbour]['xout_pp']:.4f}")

        # AMP_LO's rise on the frozen code's own up ramps
        rise = lo_rise(frozen, env, workdir, vddd)
        if rise is None:
            print("calibrated: AMP_LO rise not seen from 0.7 of the steady "
                  "drive", file=sys.stderr)
        else:
            print(f"amp_lo_rise_pp = {rise:.4f}")

        # The fall that the search meets, and the frozen amplitude's margin
        # above it
        fall, crest = search_fall(frozen, env, workdir)
        print(f"xout_crest_ratio = {crest:.4f}")
        if fall is None:
            print("calibrated: AMP_LO fall at the search's rate not found",
                  file=sys.stderr)
        else:
            print(f"amp_lo_fall_search_pp = {fall:.4f}")
            print(f"amp_lo_margin_search_pct = "
                  f"{100 * (frozen['xout_pp'] / fall - 1):.2f}")

    found = [s["hi_trip"] for s in results.values() if s["hi_trip"] is not None]
    if found:
        print(f"amp_hi_trip_pp = {found[0]:.4f}")

    simulate(noise_deck(result, "noise.dat", env), "noise", workdir)
    log = (workdir / "noise.log").read_text()
    gain = None
    for line in log.splitlines():
        if line.startswith("gain_stage ="):
            gain = float(line.split("=")[1])
    if gain is None:
        raise BenchError("noise: no gain from XOUT to the buffer's first stage")
    slope = measure.sine_slope(0.5, FREQ)
    spectrum = measure.read_wrdata(workdir / "noise.dat_xout",
                                   ["onoise_spectrum"])
    jitter_xout = measure.jitter_rms(spectrum["time"],
                                     spectrum["onoise_spectrum"], slope)
    spectrum = measure.read_wrdata(workdir / "noise.dat", ["onoise_spectrum"])
    jitter = measure.jitter_rms(spectrum["time"], spectrum["onoise_spectrum"],
                                slope * gain)
    print(f"gain_stage = {gain:.4f}")
    print(f"jitter_xout_ps = {jitter_xout * 1e12:.4f}")

    # RESET holds code 15, so its steady state is the drive while reset is held
    print(f"drive_reset_uw = {results[15]['drive_uw']:.2f}")
    print(f"drive_uw = {frozen['drive_uw']:.2f}")
    print(f"code = {result}")
    print(f"xout_pp = {frozen['xout_pp']:.4f}")
    print(f"power_mw = {frozen['power_mw']:.4f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)
