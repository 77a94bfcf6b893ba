#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet curves from the typical-corner runs
# ==============================================================================
# Generator of doc/img/*.png. It reads the run folders that `make plots`
# leaves under build/sim and writes nothing else.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import calibrated
from nevtal import measure

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "img"
VDDD = 1.2


def system_plot(folder):
    names = ["v(xout)", "v(amp_lo)", "v(amp_hi)"] + [f"v(c{k})" for k in range(5)]
    wave = measure.read_wrdata(folder / "system.dat", names)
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
    top.set_title("Whole circuit at tt (core, DAC, buffer extracted): flag, "
                  "then the first search step", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "system_tt.png", dpi=110)
    plt.close(figure)


def search_plot(folder):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for path in sorted(folder.glob("code*.dat")):
        code = int(path.stem[4:6])
        rows = calibrated.windows(path, VDDD)
        axes.plot(rows[:, 2], rows[:, 1], ".", markersize=3,
                  label=f"code {code}")
    axes.axhline(calibrated.ESR, color="black", linewidth=0.8)
    axes.set_xlabel("XOUT amplitude (Vpp)")
    axes.set_ylabel("negative resistance (ohm)")
    axes.set_title("Negative resistance at tt (core, DAC, buffer extracted), "
                   "50 ohm ESR line", fontsize=9)
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "search_tt.png", dpi=110)
    plt.close(figure)


def main():
    system, search = (Path(arg) for arg in sys.argv[1:3])
    OUT.mkdir(parents=True, exist_ok=True)
    system_plot(system)
    search_plot(search)
    return 0


if __name__ == "__main__":
    sys.exit(main())
