#!/usr/bin/env python3
# ==============================================================================
# calibrated.py -- successive-approximation search on the transistor circuit
# ==============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from nevtal import measure, search

FREQ = 25e6
ESR = 50.0
WINDOW_CYCLES = 10
SETTLE = 8e-6
RAMP = 12e-6
SOFT = 4e-6
STEP = 1.6e-9
ATTEMPTS = 4
FIRST_WINDOWS = 2

# XOUT per mA of drive at full code over that of code 15, about 1.4 at tt,
# and the ramp of the short sweep at full code
FULL_GAIN  = 1.4
START_RAMP = 4e-6

# XOUT peak-to-peak per mA of drive, a first guess that each run refines
VPP_PER_MA = 0.6

# Trips at the search's rate on the detector cells alone; rates in volts
# peak-to-peak at XOUT per second, gaps in volts of VPK less VTL
HARMONICS     = 5
DETECTOR_STEP = 3e-9
SEARCH_RATE   = 300.0
MOVE_RATE     = 20e3
HOLD_LEVELS   = (0.55, 0.635, 0.72, 0.80, 0.88)
FIRST_HOLD    = 12e-6
NEXT_HOLD     = 8e-6
READ_SPAN     = 2e-6
START_BELOW   = 0.005
REST          = 20e-6
RISE_GAP      = (-3.0e-3, 5.0e-3)
FALL_GAP      = (1.5e-3, -7.5e-3)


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


def transient_deck(code, drive_start, drive_stop, data, env, ramp=RAMP):
    stop = SETTLE + ramp
    return f"""\
calibrated: code {code}, drive {drive_start * 1e3:.3f} to {drive_stop * 1e3:.3f} mA
{circuit(code, **env)}
* motional arm replaced by a 25 MHz current, soft start, hold, ramp up
* The drive ramps up because the peak detector follows a rising amplitude at
* once but a falling one only at its droop rate, which would hold AMP_LO high.
.param ia={drive_start} ib={drive_stop}
BDRV xout nd I = (ia + (ib-ia)*min(max((time-{SETTLE})/{ramp},0),1))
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

def cpu_seconds():
    """User and system time of this process and the simulations it ran."""
    return sum(usage.ru_utime + usage.ru_stime for usage in (
        resource.getrusage(resource.RUSAGE_SELF),
        resource.getrusage(resource.RUSAGE_CHILDREN)))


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


def sweep(code, drive_start, drive_stop, env, workdir, vddd, record=None,
          ramp=RAMP):
    """Windows of one drive sweep; record, where given, collects the data
    file and the windows."""
    name = f"code{code:02d}_{drive_start * 1e6:.0f}_{drive_stop * 1e6:.0f}"
    data = workdir / f"{name}.dat"
    simulate(transient_deck(code, drive_start, drive_stop, data.name, env,
                            ramp), name, workdir)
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
    starts = np.arange(SETTLE, t[-1] - WINDOW_CYCLES * period,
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


def steady_state(code, guess_pp, env, workdir, vddd, reach=()):
    """Amplitude where the fundamental's negative resistance equals the ESR.

    Every window of every attempt at this code is pooled and sorted by
    amplitude, so a crossing that falls between two attempts is still found.
    The first sweep also reaches the drive currents in reach, so that a step
    from another code's motional current lands inside it.
    """
    global VPP_PER_MA
    low, high = 0.8 * guess_pp, 1.3 * guess_pp
    for drive in reach:
        level = drive * 1e3 * VPP_PER_MA
        high = max(high, 1.05 * level)

        # the first windows of a ramp are left out of the judgement's table
        share = (FIRST_WINDOWS + 0.5) * WINDOW_CYCLES / FREQ / RAMP
        low = min(low, (0.95 * level - share * high) / (1 - share))
    sweeps = []
    for _ in range(ATTEMPTS):
        sweep(code, low / VPP_PER_MA * 1e-3, high / VPP_PER_MA * 1e-3, env,
              workdir, vddd, sweeps)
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
        return {
            "code": code,
            "xout_pp": float(point[2]),
            "xout_fundamental_pp": float(point[9]),
            "power_mw": float((point[5] * env["vdd"] + point[6] * vddd) * 1e3),
            "drive_a": float(point[7]),
            "drive_uw": float(point[7] ** 2 * ESR / 2 * 1e6),
            "sweeps": sweeps,
        }
    raise BenchError(f"code {code}: no steady state within {ATTEMPTS} drive "
                     f"windows")


def code_sweep(code, sweeps, state=None):
    """XOUT against the motional current over the windows of a code's
    sweeps, with its steady state where one was found.

    XOUT's mean still moves at the start of each ramp, which lifts the
    peak-to-peak of its first windows by up to 2.4 %, so they are left out.
    """
    table = np.concatenate([found[FIRST_WINDOWS:] for _, found in sweeps])
    steady = (state["xout_pp"], state["drive_a"]) if state else (None, None)
    return search.CodeSweep(code, table[:, 7], table[:, 2], *steady)


def extend(found, sweeps, drive, env, workdir, vddd):
    """One more sweep of a code, added to its sweeps, from the edge of its
    table (found) out past a drive current that the table misses."""
    if drive < found.drive[0]:
        span = (0.9 * drive, 1.02 * found.drive[0])
    else:
        span = (0.98 * found.drive[-1], 1.1 * drive)
    sweep(found.code, *span, env, workdir, vddd, sweeps)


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


def detector_deck(mean, shape, schedule, nodes, data, env):
    """Deck text of the bias, detector and comparator cells, wired as in
    design/nevtal.sp, with XOUT driven by a code's own waveform scaled to a
    peak-to-peak schedule."""
    points = ", ".join(f"{t:.6e}, {level:.6f}" for t, level in zip(*schedule))
    terms = "\n".join(
        f"+ {'(' if k == 1 else '+'} {abs(c):.6e}*cos({k}*2*pi*{FREQ}*time"
        f" + ({np.angle(c):.6f}))" for k, c in enumerate(shape, start=1))
    return detector_supplies("calibrated: AMP_LO and AMP_HI at the search's "
                             "rate", env) + DETECTOR_CELLS + f"""\
CWVB  vbn 0 40f
CLO   amp_lo 0 15f
CHI   amp_hi 0 15f

* XOUT as the core drives it, its peak-to-peak following the schedule
BXOUT xout 0 V = {mean:.6f} + pwl(time, {points}) *
{terms} )

.control
set num_threads=1
save {' '.join(nodes)}
tran {DETECTOR_STEP} {schedule[0][-1]:.6e} 0 {DETECTOR_STEP}
set wr_singlescale
set wr_vecnames
wrdata {data} {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""


def detector_run(mean, shape, schedule, nodes, name, env, workdir):
    data = workdir / f"{name}.dat"
    schedule = (np.asarray(schedule[0]), np.asarray(schedule[1]))
    simulate(detector_deck(mean, shape, schedule, nodes, data.name, env),
             name, workdir)
    return measure.read_wrdata(data, [f"v({node})" for node in nodes])


# ------------------------------------------------------------------------------
# Trips at the search's rate
# ------------------------------------------------------------------------------

def static_levels(mean, shape, both, env, workdir):
    """XOUT level at which the hold node's settled mean meets VTL (and with
    both, VTH), and the slope of VPK less the threshold against the level
    there, keyed "lo" and "hi".

    The detector follows a changing envelope with a lag of a few
    microseconds, which puts the level 24 mV high on a 20 mV/us up ramp at
    tt, so the envelope is held at several levels instead and each is read
    once settled.
    """
    holds = HOLD_LEVELS if both else HOLD_LEVELS[:3]
    times, levels = [0.0, FIRST_HOLD], [holds[0]] * 2
    for level in holds[1:]:
        times += [times[-1] + (level - levels[-1]) / MOVE_RATE]
        times += [times[-1] + NEXT_HOLD]
        levels += [level, level]
    nodes = ["vpk", "vtl", "vth"] if both else ["vpk", "vtl"]
    wave = detector_run(mean, shape, (times, levels), nodes, "trips_levels",
                        env, workdir)
    found = {}
    for key, node in zip(("lo", "hi"), nodes[1:]):
        gap = np.array([
            measure.harmonics(wave["time"], wave["v(vpk)"] - wave[f"v({node})"],
                              FREQ, end - READ_SPAN, end, 1)[0]
            for end in times[1::2]])
        if not (gap[0] < 0 < gap[-1]) or np.any(np.diff(gap) <= 0):
            raise BenchError(f"trips: VPK less {node.upper()} does not rise "
                             f"through zero over {holds[0]} to {holds[-1]} Vpp "
                             f"({', '.join(f'{1e3 * g:.2f}' for g in gap)} mV)")
        k = int(np.nonzero(gap > 0)[0][0])
        slope = (gap[k] - gap[k - 1]) / (holds[k] - holds[k - 1])
        found[key] = (float(holds[k] - gap[k] / slope), float(slope))
    return found


def slow_windows(plan):
    """Schedule that crosses each window of a plan, a list of (name, first
    level, last level) in order, at the search's rate, and each window's
    (start, stop) time.

    The envelope starts below every window so that both flags start low,
    and moves at 20 mV/us and rests 20 us before each window. After a fast
    move the detector's bias settles over tens of microseconds at ss_cold,
    and a 5 us rest put AMP_LO's rise 1.5 % high there.
    """
    floor = min(min(begin, end) for _, begin, end in plan) - START_BELOW
    times, levels = [0.0, FIRST_HOLD], [floor, floor]
    spans = {}
    for name, begin, end in plan:
        times += [times[-1] + abs(begin - levels[-1]) / MOVE_RATE]
        times += [times[-1] + REST, times[-1] + REST + abs(end - begin) / SEARCH_RATE]
        levels += [begin, begin, end]
        spans[name] = (times[-2], times[-1])
    times.append(times[-1] + 1e-6)
    levels.append(levels[-1])
    return (times, levels), spans


def search_trips(state, env, workdir, both):
    """AMP_LO's rise and fall at the search's rate on the detector cells,
    driven by one code's own XOUT waveform, with AMP_HI's too where both is
    set, and each flag's edge count across the windows.

    The search meets the trips at 0.02 to 0.3 mV/us at XOUT, while the
    core's self-bias and the detector's coupling settle within microseconds,
    so the core's waveform at each amplitude is its steady one. A trip that
    lies outside its window moves the window to the side where it was met,
    twice as wide, for one more run.
    """
    mean, shape = xout_shape(state)
    levels = static_levels(mean, shape, both, env, workdir)
    flags = ("lo", "hi") if both else ("lo",)
    order = ([("lo", "rise"), ("hi", "rise"), ("hi", "fall"), ("lo", "fall")]
             if both else [("lo", "rise"), ("lo", "fall")])
    gaps = {(flag, kind): RISE_GAP if kind == "rise" else FALL_GAP
            for flag, kind in order}
    threshold = 0.5 * env["vddd"]
    for attempt in range(2):
        plan = []
        for key in order:
            level, slope = levels[key[0]]
            plan.append((key, *(level + gap / slope for gap in gaps[key])))
        schedule, spans = slow_windows(plan)
        name = f"trips{attempt}"
        wave = detector_run(mean, shape, schedule,
                            [f"amp_{flag}" for flag in flags], name, env, workdir)
        t = wave["time"]
        found = {"crest": measure.crest_ratio(shape),
                 "level": levels["lo"][0]}
        missed = []
        for flag in flags:
            trace = wave[f"v(amp_{flag})"]
            found[f"{flag}_edges"] = 0
            for kind, rising in (("rise", True), ("fall", False)):
                try:
                    edges = measure.crossings(t, trace, threshold, rising=rising)
                except ValueError:
                    edges = np.array([])
                found[f"{flag}_edges"] += int(np.sum(edges >= FIRST_HOLD))
                begin, end = spans[(flag, kind)]
                inside = edges[(edges >= begin) & (edges <= end)]
                if inside.size:
                    found[f"{flag}_{kind}"] = float(np.interp(inside[0], *schedule))
                    continue

                # A flag already switched when its window began was met below
                # a rise window or above a fall window. The moved window
                # overlaps the old one, since a trip at its very edge can fall
                # on either side of it with the approach.
                missed.append(f"AMP_{flag.upper()} {kind}")
                gap = gaps[(flag, kind)]
                width = 2 * abs(gap[1] - gap[0])
                high = np.interp(begin, t, trace) > threshold
                early = high if rising else not high
                direction = 1 if rising else -1
                gaps[(flag, kind)] = (
                    (gap[0] - direction * width, gap[0] + direction * width / 4)
                    if early else
                    (gap[1] - direction * width / 4, gap[1] + direction * width))
        if not missed:
            return found
        print(f"calibrated: {name}: {', '.join(missed)} outside its slow "
              f"window, moved", file=sys.stderr)
    raise BenchError(f"trips: {', '.join(missed)} not found in the moved slow "
                     f"windows")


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
    nominal = not os.environ.get("SIGNOFF_SEED")

    results = {}
    swept = {}

    def start_sweep(code, level):
        """START's flag: XOUT near the rise at full code, from a short ramp
        with no steady state. A ramp that misses the level is run again
        about the level, from XOUT per mA of drive on the ramp before,
        rather than pooled with it, since ramps at other speeds disagree."""
        drive = level / (FULL_GAIN * VPP_PER_MA) * 1e-3
        for _ in range(ATTEMPTS):
            swept[code] = []
            sweep(code, 0.65 * drive, 1.2 * drive, env, workdir, vddd,
                  swept[code], START_RAMP)
            found = code_sweep(code, swept[code])
            if found.covers_level(level):
                return found
            drive = found.drive_estimate(level)
        raise BenchError(f"code {code}: short ramps do not reach {level:.4f} "
                         f"Vpp after {ATTEMPTS} runs")

    def sweep_of(code, drive=None, level=None):
        """A code's sweeps, run or extended until they reach a drive current
        and an XOUT level."""
        if code not in swept:
            if code == search.FULL_CODE:
                return start_sweep(code, level)
            reach = () if drive is None else (drive,)
            results[code] = steady_state(code, guess(results, code), env,
                                         workdir, vddd, reach)
            swept[code] = results[code]["sweeps"]
        for _ in range(ATTEMPTS):
            found = code_sweep(code, swept[code], results.get(code))
            if level is not None and not found.covers_level(level):
                extend(found, swept[code], found.drive_estimate(level), env,
                       workdir, vddd)
            elif drive is not None and not found.covers_drive(drive):
                extend(found, swept[code], drive, env, workdir, vddd)
            else:
                return found
        raise BenchError(f"code {code}: sweeps do not reach the motional "
                         f"current or level asked for after {ATTEMPTS} runs")

    # Trips on the first trial code's waveform, which lies within a few codes
    # of every result. Its sweep reaches down to where the step from START's
    # flag lands, 0.51 to 0.63 of its steady amplitude at tt and ss_cold.
    first = search.FULL_CODE & ~(1 << (search.BITS - 1))
    sweep_of(first, drive=0.45 * guess(results, first) / VPP_PER_MA * 1e-3)
    trips = search_trips(results[first], env, workdir, both=nominal)
    rise, fall = trips["lo_rise"], trips["lo_fall"]
    print(f"amp_lo_rise_search_pp = {rise:.4f}")
    print(f"amp_lo_fall_search_pp = {fall:.4f}")
    print(f"vpk_meets_vtl_pp = {trips['level']:.4f}")
    print(f"xout_crest_ratio = {trips['crest']:.4f}")
    if nominal:
        print(f"amp_hi_rise_search_pp = {trips['hi_rise']:.4f}")
        print(f"amp_hi_fall_search_pp = {trips['hi_fall']:.4f}")
        print(f"lo_hysteresis_slow_pct = {100 * (rise / fall - 1):.3f}")
        print(f"hi_hysteresis_slow_pct = "
              f"{100 * (trips['hi_rise'] / trips['hi_fall'] - 1):.3f}")
        print(f"lo_edges_slow = {trips['lo_edges']}")
        print(f"hi_edges_slow = {trips['hi_edges']}")

    # The logic's search and check period, judged on the sweeps
    found = search.search(sweep_of, rise, fall)
    print(f"start_drive_ua = {found.start_drive * 1e6:.2f}")
    for step in found.steps:
        if step.stage.startswith("bit"):
            outcome = "kept" if step.kept else "set again"
        else:
            outcome = "held" if step.kept else "raised"
        print(f"calibrated: {step.stage:8s} code {step.code:2d}  after the step "
              f"{step.step_pp:.4f} Vpp  steady {step.steady_pp:.4f} Vpp  "
              f"trip {step.trip or 'none':4s}  AMP_LO {'high' if step.amp_lo else 'low '}  "
              f"{outcome}")
    for bit, step in zip(range(search.BITS - 1, -1, -1), found.steps):
        print(f"trial_{bit} = {step.code}")
        print(f"trial_{bit}_xout_pp = {step.steady_pp:.4f}")
    print(f"searched_code = {found.searched}")
    print(f"check_raises = {found.final - found.searched}")
    print(f"amp_lo_held = {int(found.amp_lo)}")
    if not found.amp_lo:
        print(f"calibrated: AMP_LO still low at code {found.final} after the "
              f"check period's raises", file=sys.stderr)
    result = found.final
    frozen = results[result]
    print(f"amp_lo_margin_search_pct = "
          f"{100 * (frozen['xout_pp'] / fall - 1):.2f}")
    if nominal:
        for code in sorted(results):
            print(f"xout_pp_code_{code} = {results[code]['xout_pp']:.4f}")

    # RESET holds code 15, so its steady state is the drive while reset is held
    print(f"drive_reset_uw = {results[15]['drive_uw']:.2f}")
    print(f"drive_uw = {frozen['drive_uw']:.2f}")
    print(f"code = {result}")
    print(f"xout_pp = {frozen['xout_pp']:.4f}")
    print(f"power_mw = {frozen['power_mw']:.4f}")

    jitter(result, env, workdir)
    return 0


def jitter(code, env, workdir):
    simulate(noise_deck(code, "noise.dat", env), "noise", workdir)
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
    total = measure.jitter_rms(spectrum["time"], spectrum["onoise_spectrum"],
                               slope * gain)
    print(f"gain_stage = {gain:.4f}")
    print(f"jitter_xout_ps = {jitter_xout * 1e12:.4f}")
    print(f"jitter_ps = {total * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.0f}")
