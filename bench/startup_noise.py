#!/usr/bin/env python3
# ==============================================================================
# startup_noise.py -- start-up from circuit noise, whole circuit
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibrated import BenchError, circuit, setting  # noqa: E402
from system_post import code_at  # noqa: E402

FREQ = 25e6
FULL_CODE = 31
STOP = 3.5e-3
SEED = 1
SAMPLE = 5e-9
NOISE_POINTS = 41
NOISE_SPAN = 0.2e6

# simulated time kept after the first decision, so its code has settled
MARGIN = 2e-6

# envelope windows of 25 cycles; growth fitted over six e-folds that end a
# decade below the flag, where the core is not yet compressed
WINDOW = 1e-6
FIT_TOP = 0.1
FIT_EFOLDS = 6.0
FIT_MIN_EFOLDS = 2.0
FLOOR_MARGIN = 10.0

# wall-clock seconds between looks at the raw file; not a limit
POLL = 60

DECK = "bench/startup_noise.sp"
RAW = "tran.raw"
PROGRESS = "progress.txt"

MOTIONAL = "i(v.xxtal.vpre)"


def failures(log):
    return [line for line in log.splitlines()
            if line.lower().startswith("error") or "fatal" in line.lower()
            or "timestep too small" in line.lower()]


# ------------------------------------------------------------------------------
# Noise density on the crystal's pins
# ------------------------------------------------------------------------------

def noise_deck(env):
    return f"""\
startup_noise: noise at full code, motional arm removed
{circuit(FULL_CODE, **env)}
IINJ xout xin dc 0 ac 1
.options sparse

* no save list: under one, ngspice keeps no noise vectors
.control
set num_threads=1
ac lin 1 {FREQ} {FREQ}
let pair_ohm = mag(v(xin) - v(xout))
echo "pair_ohm = $&pair_ohm"
set wr_singlescale
set wr_vecnames
noise v(xin,xout) iinj lin {NOISE_POINTS} {FREQ - NOISE_SPAN / 2} {FREQ + NOISE_SPAN / 2}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


def noise_density(env, workdir):
    """Input-referred noise current between XOUT and XIN at 25 MHz, A/rtHz,
    and the pins' transimpedance that checks it."""
    (workdir / "noise.sp").write_text(noise_deck(env))
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "noise.log").write_text(log)
    errors = failures(log)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"noise: ngspice failed: {detail}")

    match = re.search(r"^pair_ohm = (\S+)", log, re.M)
    if not match:
        raise BenchError("noise: no transimpedance in the log")
    pair_ohm = float(match.group(1))

    rows = np.loadtxt(workdir / "noise.dat", skiprows=1, ndmin=2)
    if rows.shape != (NOISE_POINTS, 3) or not np.all(np.isfinite(rows)):
        raise BenchError(f"noise: noise.dat holds {rows.shape}, expected "
                         f"{NOISE_POINTS} finite rows of 3")
    density = float(np.interp(FREQ, rows[:, 0], rows[:, 1]))
    output = float(np.interp(FREQ, rows[:, 0], rows[:, 2]))
    if not density > 0:
        raise BenchError(f"noise: density {density} at 25 MHz")

    # The input-referred figure must be the output noise over the
    # transimpedance, or the injection point is not the pin pair.
    if abs(output / pair_ohm / density - 1) > 0.02:
        raise BenchError(f"noise: {output:.4g} V/rtHz over {pair_ohm:.4g} ohm "
                         f"disagrees with {density:.4g} A/rtHz")
    return density, pair_ohm


def write_samples(path, density, stop):
    """Seeded white current, linearly interpolated between samples. The
    one-sided density of such a record is 2 sigma^2 T sinc^4(f T), so sigma is
    set to give the .noise density exactly at 25 MHz."""
    shape = np.sinc(FREQ * SAMPLE) ** 4
    sigma = density / np.sqrt(2 * SAMPLE * shape)
    count = int(np.ceil(stop / SAMPLE)) + 16
    values = np.random.default_rng(SEED).normal(0.0, sigma, count)
    times = np.arange(count) * SAMPLE
    np.savetxt(path, np.column_stack([times, values]), fmt="%.10e %.6e")
    return sigma


# ------------------------------------------------------------------------------
# Raw file written as the run proceeds
# ------------------------------------------------------------------------------

class RawFile:
    """Binary ngspice raw file, read up to its last whole point. The header's
    point count is ignored because ngspice writes it only at a clean end."""

    def __init__(self, path):
        self.path = Path(path)
        self.names = None
        self.position = 0
        self.blocks = []
        self.data = None

    def _header(self, handle):
        head = handle.read(1 << 16)
        mark = head.find(b"Binary:\n")
        if mark < 0:
            return False
        text = head[:mark].decode("ascii", "replace")
        if "Flags: real" not in text:
            raise BenchError(f"{self.path}: not a real transient raw file")
        match = re.search(r"No\. Variables:\s*(\d+)", text)
        if not match:
            raise BenchError(f"{self.path}: no variable count in the header")
        count = int(match.group(1))
        listing = text.split("Variables:\n", 1)[1].splitlines()
        names = [line.split()[1].lower() for line in listing if line.strip()]
        if len(names) != count or names[0] != "time":
            raise BenchError(f"{self.path}: {len(names)} variables listed, "
                             f"{count} declared")
        self.names = names
        self.position = mark + len(b"Binary:\n")
        return True

    def update(self):
        if not self.path.is_file():
            return
        with self.path.open("rb") as handle:
            if self.names is None and not self._header(handle):
                return
            handle.seek(self.position)
            chunk = handle.read()
        width = 8 * len(self.names)
        whole = len(chunk) // width * width
        if whole:
            self.blocks.append(np.frombuffer(chunk[:whole], "<f8")
                               .reshape(-1, len(self.names)))
            self.position += whole
            self.data = None

    def wave(self):
        if not self.blocks:
            raise BenchError(f"{self.path}: no data point written")
        if self.data is None:
            data = np.concatenate(self.blocks)
            if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
                raise BenchError(f"{self.path}: a non-finite value or a time "
                                 "that runs back")
            self.data = data
            self.blocks = [self.data]
        return {name: self.data[:, k] for k, name in enumerate(self.names)}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def envelope(t, x):
    """Amplitude of the 25 MHz component in back-to-back windows of 25 cycles,
    with each window's middle time."""
    if t.size < 3:
        return np.empty(0), np.empty(0)

    # The interpolated output repeats a time point at each logic event, so
    # the last value of each time is kept and put back on the 1 ns grid.
    keep = np.append(np.diff(t) > 0, True)
    t, x = t[keep], x[keep]
    step = float(np.median(np.diff(t)))
    grid = t[0] + step * np.arange(int(np.floor((t[-1] - t[0]) / step)) + 1)
    x = np.interp(grid, t, x)
    t = grid
    size = int(round(WINDOW / step))
    count = t.size // size
    if count == 0:
        return np.empty(0), np.empty(0)
    tw = t[:count * size].reshape(count, size)
    xw = x[:count * size].reshape(count, size)
    phasor = (xw * np.exp(-2j * np.pi * FREQ * tw)).mean(axis=1)
    return tw.mean(axis=1), 2 * np.abs(phasor)


def rising_edges(t, x, level):
    high = x > level
    return t[1:][high[1:] & ~high[:-1]]


def events(wave, vddd):
    """Full code, AMP_LO's flag, the first trial and the first decision."""
    t = wave["time"]
    code = code_at(wave, vddd)
    found = {"code_last": int(code[-1])}

    full = np.nonzero(code == FULL_CODE)[0]
    if full.size == 0:
        return found
    found["full"] = t[full[0]]
    left = np.nonzero((np.arange(t.size) > full[0]) & (code != FULL_CODE))[0]
    rises = rising_edges(t, wave["v(amp_lo)"], 0.5 * vddd)
    if left.size == 0:
        if rises.size and wave["v(amp_lo)"][-1] > 0.5 * vddd:
            found["flag"] = rises[-1]
        return found

    # The flag is the rise that the logic took, the last before the trial.
    found["trial"] = t[left[0]]
    found["trial_code"] = int(code[min(left[0] + 100, t.size - 1)])
    taken = rises[rises <= found["trial"]]
    if taken.size:
        found["flag"] = taken[-1]
    after = np.nonzero((np.arange(t.size) > left[0] + 100)
                       & (code != found["trial_code"]))[0]
    if after.size:
        found["decision"] = t[after[0]]
        settled = after[0] + 100
        if settled < t.size:
            found["decision_code"] = int(code[settled])
    return found


def growth(tm, amplitude, flag):
    """Exponential growth rate (1/s) of the motional current's envelope, its
    fit range, the rms deviation of the log-envelope from the fit, and the
    change of the rate from the fit's first half to its second."""
    top_level = FIT_TOP * np.interp(flag, tm, amplitude)
    before = tm < flag
    above = np.nonzero(before & (amplitude >= top_level))[0]
    if above.size == 0:
        raise BenchError("envelope never reaches a decade below the flag")
    top = above[0]

    # the bottom of the fit stays a decade above the noise floor
    floor = float(np.min(amplitude[:top + 1]))
    bottom_level = max(top_level * np.exp(-FIT_EFOLDS), FLOOR_MARGIN * floor)
    efolds = np.log(top_level / bottom_level)
    if efolds < FIT_MIN_EFOLDS:
        raise BenchError(f"only {efolds:.2f} e-folds between the noise floor "
                         f"and a decade below the flag")
    below = np.nonzero(amplitude[:top] < bottom_level)[0]
    bottom = below[-1] + 1 if below.size else 0
    span = slice(bottom, top + 1)
    if top - bottom < 10:
        raise BenchError("fewer than ten envelope windows in the fit")
    slope, offset = np.polyfit(tm[span], np.log(amplitude[span]), 1)
    residual = np.log(amplitude[span]) - (slope * tm[span] + offset)
    middle = (bottom + top) // 2
    first = np.polyfit(tm[bottom:middle + 1], np.log(amplitude[bottom:middle + 1]), 1)[0]
    second = np.polyfit(tm[middle:top + 1], np.log(amplitude[middle:top + 1]), 1)[0]
    return (slope, tm[bottom], tm[top], float(np.sqrt(np.mean(residual ** 2))),
            (second - first) / slope)


def report(wave, vddd, final):
    """Print the figures of whatever has been simulated. With final set, a
    fit that cannot be made is an error."""
    t = wave["time"]
    tm, motional = envelope(t, wave[MOTIONAL])
    found = events(wave, vddd)
    last = tm.size - 1

    print(f"last_us = {t[-1] * 1e6:.3f}")
    if last >= 0:
        print(f"motional_ua_last = {motional[last] * 1e6:.6g}")
        recent = wave["v(xout)"][t >= t[-1] - WINDOW]
        print(f"xout_pp_last = {np.ptp(recent):.4f}")
    print(f"code_last = {found['code_last']}")

    reached = "flag" in found and "trial" in found
    print(f"flag_reached = {int(reached)}")
    if "flag" in found:
        print(f"flag_ms = {found['flag'] * 1e3:.4f}")
        print(f"motional_ua_flag = "
              f"{np.interp(found['flag'], tm, motional) * 1e6:.4f}")
        try:
            slope, start, end, spread, drift = growth(tm, motional,
                                                      found["flag"])
        except BenchError as error:
            if final and reached:
                raise
            print(f"startup_noise: no growth fit yet: {error}", file=sys.stderr)
        else:
            print(f"growth_per_ms = {slope * 1e-3:.4f}")
            print(f"efold_us = {1e6 / slope:.3f}")
            print(f"fit_start_ms = {start * 1e3:.4f}")
            print(f"fit_stop_ms = {end * 1e3:.4f}")
            print(f"fit_rms_pct = {100 * spread:.3f}")
            print(f"growth_drift_pct = {100 * drift:.2f}")
    elif tm.size > 100:
        # progress only: growth over the last 100 us
        recent = slice(tm.size - 100, tm.size)
        slope = np.polyfit(tm[recent], np.log(motional[recent]), 1)[0]
        print(f"growth_recent_per_ms = {slope * 1e-3:.4f}")

    if "trial" in found:
        print(f"trial_ms = {found['trial'] * 1e3:.4f}")
        print(f"trial_code = {found['trial_code']}")
    decided = "decision_code" in found
    print(f"decision_reached = {int(decided)}")
    if decided:
        print(f"decision_ms = {found['decision'] * 1e3:.4f}")
        print(f"decision_code = {found['decision_code']}")
    return found


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def transient_deck(root, header, netlist, stop):
    title, body = (root / DECK).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(root))
    body, count = re.subn(r"^\.param stop=\S+$", f".param stop={stop:.6g}",
                          body, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: no single .param stop line")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def cpu_seconds(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def watch(process, raw, vddd, progress):
    """Log progress until ngspice ends, and end it once the first decision
    has settled. True when the bench ended it."""
    while True:
        try:
            process.wait(timeout=POLL)
            return False
        except subprocess.TimeoutExpired:
            pass
        cpu = cpu_seconds(process.pid)
        raw.update()
        if raw.names is None or not raw.blocks:
            continue
        wave = raw.wave()
        t = wave["time"]
        found = events(wave, vddd)
        tm, motional = envelope(t, wave[MOTIONAL])
        amplitude = motional[-1] if motional.size else 0.0
        progress.write(f"{t[-1] * 1e6:10.2f} us  cpu {cpu:8.0f} s  "
                       f"motional {amplitude * 1e6:.4g} uA  "
                       f"code {found['code_last']}  "
                       f"flag {found.get('flag', 0) * 1e6:.2f} us\n")
        progress.flush()
        # ngspice with d_cosim does not stop on SIGINT, so it is terminated.
        if "decision" in found and t[-1] >= found["decision"] + MARGIN:
            process.terminate()
            process.wait()
            return True


def run_transient(workdir, vddd):
    """Run ngspice with the raw file written as it goes, and end it once the
    first decision has settled."""
    raw = RawFile(workdir / RAW)
    (workdir / RAW).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (workdir / "tran.log").open("w") as log, \
            (workdir / PROGRESS).open("w") as progress:
        process = subprocess.Popen(
            ["ngspice", "-b", "-r", RAW, "tran.sp"], cwd=workdir,
            stdout=log, stderr=subprocess.STDOUT)
        progress.write(f"ngspice pid {process.pid}\n")
        progress.flush()
        ended = False
        try:
            ended = watch(process, raw, vddd, progress)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        progress.write(f"ngspice exit {process.returncode}, "
                       f"{'ended after the decision' if ended else 'ran out'}, "
                       f"cpu {cpu:.0f} s\n")

    raw.update()
    log = (workdir / "tran.log").read_text()
    errors = [] if ended else failures(log)
    failed = bool(errors) or (process.returncode != 0 and not ended)
    detail = errors[0] if errors else f"exit {process.returncode}"
    return raw, cpu, (f"transient: ngspice failed: {detail}" if failed else None)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def header_vddd(header):
    match = re.search(r"^\.param vddd=(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise BenchError(f"{header}: no vddd parameter")
    return float(match.group(1))


def read_only(folder):
    """Figures of a run folder so far, for a run that is going on or ended."""
    folder = Path(folder)
    raw = RawFile(folder / RAW)
    raw.update()
    report(raw.wave(), header_vddd(folder / "header.spice"), final=False)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", metavar="FOLDER",
                        help="print the figures of a run folder and exit")
    arguments = parser.parse_args()
    if arguments.read:
        return read_only(arguments.read)

    root = Path.cwd()
    workdir = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    stop_us = os.environ.get("SIGNOFF_STOP_US")
    stop = float(stop_us) * 1e-6 if stop_us else STOP
    env = {"root": root, "header": header, "netlist": netlist, "vdd": vdd,
           "vddd": vddd}

    density, pair_ohm = noise_density(env, workdir)
    deck = transient_deck(root, header, netlist, stop)
    sigma = write_samples(workdir / "noise.pwl", density, stop)
    print(f"noise_pa_rthz = {density * 1e12:.4f}")
    print(f"pair_ohm = {pair_ohm:.2f}")
    print(f"noise_sigma_na = {sigma * 1e9:.4f}")
    print(f"noise_sample_ns = {SAMPLE * 1e9:.1f}")
    print(f"noise_seed = {SEED}")

    (workdir / "tran.sp").write_text(deck)
    raw, cpu, failure = run_transient(workdir, vddd)
    print(f"cpu_s = {cpu:.0f}")
    if raw.names is None or not raw.blocks:
        raise BenchError(failure or "transient: no data written")
    wave = raw.wave()
    print(f"sim_us_per_cpu_s = {wave['time'][-1] * 1e6 / cpu:.5f}")
    report(wave, vddd, final=failure is None)
    if failure:
        raise BenchError(failure)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"startup_noise: {error}", file=sys.stderr)
        sys.exit(1)
