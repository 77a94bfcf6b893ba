#!/usr/bin/env python3
# ==============================================================================
# system_post.py -- figures of the whole-circuit run
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from nevtal import measure

FREQ = 25e6
ENVELOPE_CYCLES = 25


def code_at(wave, vddd):
    bits = [wave[f"v(c{k})"] > 0.5 * vddd for k in range(5)]
    return sum(bit.astype(int) << k for k, bit in enumerate(bits))


def envelope(t, x, start, stop):
    width = ENVELOPE_CYCLES / FREQ
    if stop - start < 2 * width:
        raise ValueError(f"full-code interval of {(stop - start) * 1e6:.2f} us "
                         f"is shorter than {2 * ENVELOPE_CYCLES} cycles")
    first = abs(measure.fundamental(t, x, FREQ, start, start + width))
    last = abs(measure.fundamental(t, x, FREQ, stop - width, stop))
    return first, last


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    names = ["v.xxtal.vpre#branch", "v(xout)", "v(clk)", "v(amp_lo)", "v(amp_hi)", "v(in_window)",
             "v(valid)", "v(fail)"] + [f"v(c{k})" for k in range(5)]
    wave = measure.read_wrdata(workdir / "system.dat", names)
    t = wave["time"]
    code = code_at(wave, vddd)

    # full code, from its first appearance to the first step down
    full = np.nonzero(code == 31)[0]
    if full.size == 0:
        raise ValueError("the code never reached 31")
    start = t[full[0]]
    after = np.nonzero((t > start) & (code != 31))[0]
    search = t[after[0]] if after.size else t[-1]
    steps = int(np.count_nonzero(np.diff(code[full[0]:]) != 0))

    # Motional current, not XOUT: the core's own bias shifts after the code
    # change move XOUT for a few microseconds while the crystal's energy cannot.
    first, last = envelope(t, wave["v.xxtal.vpre#branch"], start + 2e-6, search)
    growth = 100.0 * (last - first) / first

    lo = wave["v(amp_lo)"] > 0.5 * vddd
    flag = t[np.nonzero(lo & (t > start))[0]]
    clock = measure.frequency(t, wave["v(clk)"], 0.5 * vddd,
                              t[-1] - 10e-6, t[-1])

    print(f"code_steps = {steps}")
    print(f"clock_mhz = {clock / 1e6:.4f}")
    print(f"growth_pct = {growth:.3f}")
    print(f"motional_ma_start = {first * 1e3:.4f}")
    print(f"xout_pp_end = {measure.peak_to_peak(t, wave['v(xout)'], t[-1] - 1e-6, t[-1]):.4f}")
    print(f"final_code = {int(code[-1])}")
    if flag.size:
        print(f"flag_us = {flag[0] * 1e6:.3f}")
    else:
        print("flag_us: AMP_LO never rose after full code")
    print(f"in_window = {int(wave['v(in_window)'][-1] > 0.5 * vddd)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError) as error:
        print(f"system_post: {error}", file=sys.stderr)
        sys.exit(1)
