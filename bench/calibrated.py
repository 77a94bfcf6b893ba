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


def sweep(code, drive_start, drive_stop, env, workdir, vddd):
    name = f"code{code:02d}_{drive_start * 1e6:.0f}"
    data = workdir / f"{name}.dat"
    simulate(transient_deck(code, drive_start, drive_stop, data.name, env),
             name, workdir)
    return windows(data, vddd)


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


def steady_state(code, guess_pp, env, workdir, vddd):
    """Amplitude where the fundamental's negative resistance equals the ESR.

    Every window of every attempt at this code is pooled and sorted by
    amplitude, so a crossing that falls between two attempts is still found.
    A crossing whose AMP_LO is undecided gets one more sweep that starts
    below it.
    """
    global VPP_PER_MA
    low, high = 0.8 * guess_pp, 1.3 * guess_pp
    pooled = []
    rises = []
    for _ in range(ATTEMPTS):
        rows = sweep(code, low / VPP_PER_MA * 1e-3, high / VPP_PER_MA * 1e-3,
                     env, workdir, vddd)
        pooled.append(rows)
        rises.append(trip(rows, 3))
        table = np.concatenate(pooled)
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
        if amp_lo is None:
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
        }
    raise BenchError(f"code {code}: no steady state with a settled AMP_LO "
                     f"within {ATTEMPTS} drive windows")


def lo_trips(state, env, workdir, vddd):
    """AMP_LO's rise and fall at one code, each None where not seen.

    The rise comes from the code's own up ramps, with one more ramp from 0.7
    of the steady drive where they missed it. The fall comes from a down ramp
    from 10 % above the steady drive, by 25 % and then by 45 % when no fall
    is seen. A fall of 0.2 Vpp in 12 us is about 8 mV/us at the hold
    capacitor, well inside the detector's 45 mV/us droop.
    """
    code, drive = state["code"], state["drive_a"]
    rise = state["lo_trip"]
    if rise is None:
        rise = trip(sweep(code, 0.7 * drive, 1.05 * drive, env, workdir, vddd), 3)
    fall = None
    for depth in (0.75, 0.55):
        rows = sweep(code, 1.1 * drive, depth * drive, env, workdir, vddd)
        fall = measure.fall_level(rows[:, 2], rows[:, 3] > 0.5)
        if fall is not None:
            break
    return rise, fall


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

        # AMP_LO's trips at the frozen code itself, and the margin of the
        # frozen amplitude above the fall
        rise, fall = lo_trips(frozen, env, workdir, vddd)
        if rise is None:
            print("calibrated: AMP_LO rise not seen from 0.7 of the steady "
                  "drive", file=sys.stderr)
        else:
            print(f"amp_lo_rise_pp = {rise:.4f}")
        if fall is None:
            print("calibrated: AMP_LO fall not seen down to 0.55 of the steady "
                  "drive", file=sys.stderr)
        else:
            print(f"amp_lo_fall_pp = {fall:.4f}")
            print(f"amp_lo_margin_pct = "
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
