#!/usr/bin/env python3
# ==============================================================================
# tables.py -- the datasheet's corner tables from the run folders of signoff
# ==============================================================================
"""Print the corner table of the datasheet's section 6 as reStructuredText.

    python3 doc/tables.py RUNS

RUNS is the folder that holds one folder per bench, each with one folder per
corner (for a sign-off run, build/signoff/nevtal/spec after ``make test``;
for ``signoff sim ... --out DIR``, DIR/spec). Every "name = number" line of
the logs in a corner's folder is a figure. A figure that is missing is
printed as "missing", never left out.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# Figure, bench, name, format, limit, source. A name "a+b" prints both,
# joined by "and"; a bench "duty@X" reads the duty runs at XOUT X Vpp.
ROWS = (
    ("Negative resistance, full code", "negres", "rneg_ohm", "{:.0f} ohm", ">= 250 ohm", "extracted"),
    ("Code after the five trials", "calibrated", "searched_code", "{:.0f}", "", "extracted"),
    ("Frozen code, after the check period", "calibrated", "code", "{:.0f}", "", "extracted"),
    ("XOUT amplitude, frozen code", "calibrated", "xout_pp", "{:.3f} Vpp", "0.5 to 0.9 Vpp", "extracted"),
    ("AMP_LO rise, 0.3 mV/us, code 15's waveform", "calibrated", "amp_lo_rise_search_pp", "{:.3f} Vpp", "", "schematic"),
    ("AMP_LO fall, 0.3 mV/us, code 15's waveform", "calibrated", "amp_lo_fall_search_pp", "{:.3f} Vpp", "", "schematic"),
    ("AMP_LO hysteresis, 0.3 mV/us", "calibrated", "lo_hysteresis_slow_pct", "{:.2f} %", "0.5 to 3 %", "schematic"),
    ("Frozen amplitude above that fall", "calibrated", "amp_lo_margin_search_pct", "{:.1f} %", "", "extracted"),
    ("AMP_HI rise, 0.3 mV/us, code 15's waveform", "calibrated", "amp_hi_rise_search_pp", "{:.3f} Vpp", "", "schematic"),
    ("AMP_HI fall, 0.3 mV/us, code 15's waveform", "calibrated", "amp_hi_fall_search_pp", "{:.3f} Vpp", "", "schematic"),
    ("AMP_LO and AMP_HI edges, 0.3 mV/us", "calibrated", "lo_edges_slow+hi_edges_slow", "{:.0f}", "exactly 2", "schematic"),
    ("Crest ratio of code 15's XOUT", "calibrated", "xout_crest_ratio", "{:.4f}", "", "extracted"),
    ("AMP_LO rise and fall, 6.7 mV/us", "detector", "lo_trip_vpp+lo_fall_vpp", "{:.3f} Vpp", "", "schematic"),
    ("Detector gain", "detector", "detector_gain", "{:.3f}", ">= 0.7", "schematic"),
    ("Power, both rails, frozen code", "calibrated", "power_mw", "{:.3f} mW", "<= 2 mW at tt", "extracted"),
    ("Jitter, .noise estimate", "calibrated", "jitter_ps", "{:.3f} ps", "<= 1 ps", "extracted"),
    ("Jitter from the noise at XOUT alone", "calibrated", "jitter_xout_ps", "{:.3f} ps", "", "extracted"),
    ("Crystal drive, frozen code", "calibrated", "drive_uw", "{:.1f} uW", "", "extracted"),
    ("Crystal drive, held in reset (code 15)", "calibrated", "drive_reset_uw", "{:.1f} uW", "<= 100 uW", "extracted"),
    ("Duty cycle, XOUT 0.5 Vpp", "duty@0.5", "duty_pct", "{:.2f} %", "45 to 55 %", "extracted"),
    ("Duty cycle, XOUT 0.9 Vpp", "duty@0.9", "duty_pct", "{:.2f} %", "45 to 55 %", "extracted"),
    ("Buffer loop phase margin", "bufloop", "pm_deg", "{:.1f} deg", ">= 60 deg", "extracted"),
    ("Core bias settling", "startup", "core_us", "{:.2f} us", "<= 1000 us", "extracted"),
    ("Buffer input settling", "startup", "buffer_us", "{:.2f} us", "<= 20 us", "extracted"),
    ("DAC smallest step at a major carry", "negres", "dac_min_step_lsb", "{:.3f} LSB", ">= 0.5 LSB", "extracted"),
    ("Code steps, whole circuit", "system", "code_steps", "{:.0f}", ">= 1", "extracted"),
    ("Clock, whole circuit", "system", "clock_mhz", "{:.3f} MHz", "24.9 to 25.1 MHz", "extracted"),
    ("Envelope growth at full code", "system", "growth_pct", "{:.2f} %", ">= 0.1 %", "extracted"),
)


def figures(folder):
    """Every 'name = number' of the logs in one corner's folder, the last
    one of each name."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def corner_folder(runs, bench, corner):
    if "@" in bench:
        bench, amplitude = bench.split("@")
        matches = sorted((runs / bench).glob(f"{corner}_xout_pp_{amplitude}*"))
        return matches[0] if matches else runs / bench / f"{corner}_xout_pp_{amplitude}"
    return runs / bench / corner


def cell(runs, bench, corner, names, fmt):
    found = figures(corner_folder(runs, bench, corner))
    values = []
    for name in names.split("+"):
        if name not in found:
            return "missing"
        values.append(fmt.format(found[name]))
    return " and ".join(values)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    runs = Path(sys.argv[1])
    if not runs.is_dir():
        sys.exit(f"tables.py: {runs} is not a folder")
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 28 10 10 10 10 13 10 9")
    print()
    print("   * - Figure")
    for heading in CORNERS + ("Limit", "Bench", "Source"):
        print(f"     - {heading}")
    for name, bench, keys, fmt, limit, source in ROWS:
        print(f"   * - {name}")
        for corner in CORNERS:
            print(f"     - {cell(runs, bench, corner, keys, fmt)}")
        print(f"     - {limit}")
        print(f"     - {bench.split('@')[0]}")
        print(f"     - {source}")


if __name__ == "__main__":
    main()
