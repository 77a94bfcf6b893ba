#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet curves from the typical-corner runs
# ==============================================================================
# Each figure names its run folder in a footnote. A missing file or an
# unreadable value stops the script with a non-zero exit.

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import calibrated
from nevtal import measure

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "img"

VDDD       = 1.2
DPI        = 100
WINDOW     = (0.5, 0.9)
DUTY       = (45.0, 55.0)
CARRIER    = 25e6
OFFSET_LO  = 12e3
OFFSET_HI  = 20e6
VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need(path):
    if not path.is_file():
        raise PlotError(f"{relative(path)} is missing")
    return path


def read(path, names):
    try:
        return measure.read_wrdata(need(path), names)
    except ValueError as error:
        raise PlotError(str(error)) from None


def log_values(path):
    """Every `name = number` line of a bench log; a line of that form whose
    value is not a number is an error."""
    values = {}
    for number, line in enumerate(need(path).read_text().splitlines(), 1):
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{relative(path)}:{number}: unreadable value "
                            f"{line.strip()!r}") from None
    return values


def value(values, name, path):
    if name not in values:
        raise PlotError(f"{relative(path)}: no line {name} = ...")
    return values[name]


def netlists(out):
    """Which blocks a run simulated as extracted, from the netlists that
    signoff left in its --out folder."""
    folder = out / "netlists"
    if not folder.is_dir():
        raise PlotError(f"{relative(folder)} is missing")
    cells = sorted(path.name.removesuffix(".spice")
                   for path in folder.glob("*.spice")
                   if not path.name.endswith(".schematic.spice"))
    return f"{', '.join(cells)} extracted" if cells else "schematic"


def bench_netlists(folder):
    return netlists(folder.resolve().parents[2])


def footnote(figure, text):
    figure.text(0.005, 0.005, text, fontsize=6, color="dimgray",
                ha="left", va="bottom")


def save(figure, name):
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)


def code_colours(codes):
    palette = plt.cm.tab10.colors
    return {code: palette[k % len(palette)]
            for k, code in enumerate(sorted(set(codes)))}


def legend(axes, **options):
    """Legend with one entry for each label."""
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), **options)


# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

def system_plot(folder):
    names = ["v(xout)", "v(amp_lo)", "v(amp_hi)"] + [f"v(c{k})" for k in range(5)]
    wave = read(folder / "system.dat", names)
    t = wave["time"] * 1e6
    code = sum((wave[f"v(c{k})"] > 0.5 * VDDD).astype(int) << k for k in range(5))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.plot(t, wave["v(xout)"], linewidth=0.3, color="tab:blue")
    top.set_ylabel("XOUT (V)")
    bottom.step(t, code, where="post", color="tab:red", label="CODE")
    bottom.set_ylabel("CODE")
    flag = bottom.twinx()
    flag.plot(t, wave["v(amp_lo)"], color="tab:green", linewidth=0.8,
              label="AMP_LO")
    flag.set_ylabel("AMP_LO (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Whole circuit at tt ({bench_netlists(folder)}): flag, "
                  "then the first search step", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"run: {relative(folder)}")
    save(figure, "system_tt.png")


def sweeps(folder):
    """Rows of calibrated.windows() for every sweep in a folder, as (code,
    rows) in file order."""
    paths = sorted(folder.glob("code[0-9][0-9]_*.dat"))
    if not paths:
        raise PlotError(f"{relative(folder)}: no code*.dat sweep files")
    result = []
    for path in paths:
        try:
            result.append((int(path.stem[4:6]), calibrated.windows(path, VDDD)))
        except ValueError as error:
            raise PlotError(f"{relative(path)}: {error}") from None
    return result


# ------------------------------------------------------------------------------
# Negative resistance and amplitude
# ------------------------------------------------------------------------------

def negres_plot(folder):
    runs = sweeps(folder)
    colours = code_colours(code for code, _ in runs)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for code, rows in runs:
        falling = rows[-1, 7] < rows[0, 7]
        axes.plot(rows[:, 2], rows[:, 1], "--" if falling else "-",
                  linewidth=1.0, color=colours[code], label=f"code {code}")
    axes.axhline(calibrated.ESR, color="black", linewidth=0.8)
    axes.annotate(f"ESR {calibrated.ESR:.0f} ohm", (0.01, calibrated.ESR),
                  xycoords=("axes fraction", "data"), xytext=(0, 3),
                  textcoords="offset points", fontsize=7)
    axes.set_xlabel("XOUT amplitude (Vpp)")
    axes.set_ylabel("negative resistance at 25 MHz (ohm)")
    axes.set_title("Negative resistance against amplitude, transistors at tt "
                   f"({bench_netlists(folder)})", fontsize=9)
    axes.grid(linewidth=0.3)
    legend(axes, fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"run: {relative(folder)}, every drive sweep of the "
                     "calibrated bench in 10-cycle windows, dashed where the "
                     "drive ramps down")
    save(figure, "negres_amplitude.png")


def transistor_points(folder):
    path = folder / "command.log"
    values = log_values(path)
    points = {}
    for name, pp in values.items():
        match = re.fullmatch(r"xout_pp_code_(\d+)", name)
        if match:
            points[int(match.group(1))] = pp
    if not points:
        raise PlotError(f"{relative(path)}: no xout_pp_code_N lines")
    frozen = int(value(values, "code", path))
    points[frozen] = value(values, "xout_pp", path)
    return points, frozen, value(values, "amp_lo_rise_search_pp", path)


def model_points(folder):
    path = folder / "command.log"
    values = log_values(path)
    points = {}
    for name, pp in values.items():
        match = re.fullmatch(r"model_pp_code_(\d+)", name)
        if match:
            points[int(match.group(1))] = pp
    if len(points) < 2:
        raise PlotError(f"{relative(path)}: fewer than two model_pp_code_N "
                        "lines")
    return points, value(values, "amp_lo_rise_pp", path)


def amplitude_plot(cal_folder, model_folder):
    points, frozen, trip = transistor_points(cal_folder)
    model, model_trip = model_points(model_folder)

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.axhspan(*WINDOW, color="tab:green", alpha=0.12,
                 label=f"window {WINDOW[0]} to {WINDOW[1]} Vpp")
    axes.axhline(trip, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"AMP_LO rise at 0.3 mV/us, detector ({trip:.3f} Vpp)")
    axes.axhline(model_trip, color="tab:orange", linewidth=0.8, linestyle=":",
                 label=f"AMP_LO rise, model ({model_trip:.3f} Vpp)")
    codes = sorted(model)
    axes.plot(codes, [model[c] for c in codes], "s-", color="tab:orange",
              markersize=4, linewidth=1.0, label="model (Verilog-A core)")
    codes = sorted(points)
    axes.plot(codes, [points[c] for c in codes], "o", color="tab:blue",
              markersize=5, label="transistors, calibrated bench")
    axes.plot([frozen], [points[frozen]], "o", markersize=10,
              markerfacecolor="none", markeredgecolor="black",
              label=f"frozen code {frozen}, transistors")
    axes.set_xlabel("CODE")
    axes.set_ylabel("steady XOUT amplitude (Vpp)")
    axes.set_xlim(0, 32)
    axes.set_title("Steady amplitude against code at tt, 50 ohm ESR",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"runs: {relative(cal_folder)} (transistors, "
                     f"{bench_netlists(cal_folder)}), "
                     f"{relative(model_folder)} (model)")
    save(figure, "amplitude_code.png")


# ------------------------------------------------------------------------------
# Power-up on the model
# ------------------------------------------------------------------------------

def powerup_plot(folder):
    names = ["v(ms)", "v(mp)", "v(amp_lo)", "v(amp_hi)", "v(valid)",
             "v(fail)"] + [f"v(l{k})" for k in range(5)]
    wave = read(folder / "powerup.dat", names)
    t = wave["time"] * 1e3
    high = 0.5 * VDDD
    pp = 2 * np.sqrt(2 * np.maximum(wave["v(ms)"], 0))
    drive = wave["v(mp)"] * calibrated.ESR * 1e6
    code = sum((wave[f"v(l{k})"] > high).astype(int) << k for k in range(5))
    valid = wave["v(valid)"] > high
    if not valid.any():
        raise PlotError(f"{relative(folder / 'powerup.dat')}: VALID never "
                        "rises")
    first_valid = t[np.argmax(valid)]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    top.axhspan(*WINDOW, color="tab:green", alpha=0.12,
                label=f"window {WINDOW[0]} to {WINDOW[1]} Vpp")
    top.plot(t, pp, color="tab:blue", linewidth=1.0, label="XOUT amplitude")
    top.set_ylabel("XOUT (Vpp)")
    power = top.twinx()
    power.plot(t, drive, color="tab:purple", linewidth=0.8,
               label="crystal drive")
    power.set_ylabel("drive (uW)")
    power.set_ylim(bottom=0)
    handles, labels = top.get_legend_handles_labels()
    more, more_labels = power.get_legend_handles_labels()
    top.legend(handles + more, labels + more_labels, fontsize=7,
               loc="lower right")

    bottom.step(t, code, where="post", color="tab:red")
    bottom.set_ylabel("CODE")
    bottom.set_ylim(-1, 33)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_xlabel("time (ms)")
    for axes in (top, bottom):
        axes.axvline(first_valid, color="black", linewidth=0.8, linestyle="--")
        axes.grid(linewidth=0.3)
    bottom.annotate(f"VALID {first_valid:.2f} ms", (first_valid, 31),
                    xytext=(4, -10), textcoords="offset points", fontsize=7)
    top.set_title("Power-up on the model at tt, 50 ohm ESR: envelope, drive "
                  "and code", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"run: {relative(folder)}, Verilog-A core and logic "
                     "through d_cosim")
    save(figure, "powerup_model.png")


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

def noise_plot(folder):
    xout = read(folder / "noise.dat_xout", ["onoise_spectrum"])
    stage = read(folder / "noise.dat", ["onoise_spectrum"])
    path = folder / "command.log"
    values = log_values(path)
    code = int(value(values, "code", path))
    gain = value(values, "gain_stage", path)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for low, high in ((CARRIER - OFFSET_HI, CARRIER - OFFSET_LO),
                      (CARRIER + OFFSET_LO, CARRIER + OFFSET_HI)):
        axes.axvspan(low / 1e6, high / 1e6, color="tab:green", alpha=0.12,
                     linewidth=0,
                     label="integration bands, 25 MHz +/- 12 kHz to 20 MHz")
    axes.axvline(CARRIER / 1e6, color="gray", linewidth=0.6, linestyle=":")
    axes.loglog(xout["time"] / 1e6, xout["onoise_spectrum"], color="tab:blue",
                label="XOUT")
    axes.loglog(stage["time"] / 1e6, stage["onoise_spectrum"], color="tab:red",
                label=f"buffer first stage (gain {gain:.1f} from XOUT)")
    ticks = [5, 10, 15, 20, 25, 30, 45]
    axes.xaxis.set_major_locator(matplotlib.ticker.FixedLocator(ticks))
    axes.xaxis.set_major_formatter(matplotlib.ticker.FixedFormatter(
        [str(tick) for tick in ticks]))
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise density (V/rtHz)")
    axes.set_title(f".noise estimate at tt, frozen code {code}, motional arm "
                   "removed", fontsize=9)
    axes.grid(which="both", linewidth=0.3)
    legend(axes, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"run: {relative(folder)}, .noise estimate, "
                     f"{bench_netlists(folder)}")
    save(figure, "noise_spectrum.png")


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def duty_plot(folder):
    runs = sorted((folder / "spec" / "duty").glob("tt_xout_pp_*"))
    if not runs:
        raise PlotError(f"{relative(folder)}: no spec/duty/tt_xout_pp_* runs")
    points = []
    for run in runs:
        path = run / "run.log"
        values = log_values(path)
        points.append((value(values, "xout_pp_meas", path),
                       value(values, "duty_pct", path)))
    points.sort()
    amplitude, duty = np.array(points).T

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.axvspan(*WINDOW, color="tab:green", alpha=0.12,
                 label="amplitude window")
    for limit in DUTY:
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--",
                     label=f"{DUTY[0]:.0f} and {DUTY[1]:.0f} % limits")
    axes.plot(amplitude, duty, "o-", color="tab:blue", markersize=4,
              label="CLK duty cycle into 0.2 pF")
    axes.set_ylim(DUTY[0] - 2, DUTY[1] + 2)
    axes.set_xlabel("XOUT amplitude, measured (Vpp)")
    axes.set_ylabel("duty cycle (%)")
    axes.set_title(f"Buffer duty cycle against amplitude at tt "
                   f"({netlists(folder)})", fontsize=9)
    axes.grid(linewidth=0.3)
    legend(axes, fontsize=7, loc="lower right", ncol=3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footnote(figure, f"run: {relative(folder)}, duty bench at "
                     f"{len(points)} amplitudes")
    save(figure, "duty_amplitude.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURES = {
    "system":    lambda runs: system_plot(runs.system),
    "negres":    lambda runs: negres_plot(runs.calibrated),
    "amplitude": lambda runs: amplitude_plot(runs.calibrated, runs.model),
    "powerup":   lambda runs: powerup_plot(runs.model),
    "noise":     lambda runs: noise_plot(runs.calibrated),
    "duty":      lambda runs: duty_plot(runs.duty),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("system", type=Path,
                        help="system bench at tt (spec/system/tt)")
    parser.add_argument("calibrated", type=Path,
                        help="calibrated bench at tt (spec/calibrated/tt)")
    parser.add_argument("model", type=Path,
                        help="model bench at tt (spec/model/tt)")
    parser.add_argument("duty", type=Path,
                        help="--out folder of the duty sweep at tt")
    parser.add_argument("--only", nargs="+", choices=sorted(FIGURES),
                        help="draw these figures alone")
    runs = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    for name in runs.only or FIGURES:
        try:
            FIGURES[name](runs)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
