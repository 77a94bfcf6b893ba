# Nevtal

Nevtal is a self-calibrating 25 MHz Pierce crystal oscillator for the reference clock of an Ethernet or optical-link PHY, on IHP SG13G2. The amplifier is a complementary current-reuse stack: an sg13_hv NMOS and PMOS share XIN and XOUT and carry one bias current, so their transconductances add at 25 MHz. A 5-bit DAC sets that current. A peak detector and a window comparator report the amplitude, and the calibration logic searches for the lowest code that keeps the amplitude above the lower threshold, then freezes it. A self-biased sg13_lv inverter chain squares XOUT into a 1.2 V clock.

The block diagram shows the signal path and the supplies.

```
 VDDA 3.3 V                                                       VDDD 1.2 V
   |                                                                   |
 IBIAS --> [bias] --VBN--> [idac] <--CODE[4:0]-- [nevtal_cal] <-- CAL_CLK RST_N WAIT_SHORT
              |              | IDAC                  ^    |
              |              v                       |    +--> VALID FAIL IN_WINDOW
              |        +-[xo_core]-+          AMP_LO AMP_HI
              |        |           |                 |
      XIN o---+--------+           +--------o XOUT   |
         [xo_cload]  |crystal|   [xo_cload]   |      |
                                              +--> [pkdet] --VPK VTL VTH--> [wincomp]
                                              +--> [clkbuf] --> CLK
```

## 1. Results

The table below gives the figures at the typical corner (tt: 3.3 V, 1.2 V, 27 C), from one CI run of `make test`. The power-up and agreement rows come from the Verilog-A core model, fitted at each corner from the transistors; the logic's rows come from Icarus and the OpenROAD flow. The core, the DAC and the buffer are drawn and were simulated as extracted from their layouts; the bias, the load capacitors, the detector, the comparators and the top level's nets are schematics with estimated wire loads, so signoff labels the rows "met on the schematic". Each figure names the `signoff sim` run that gives it alone.

| Figure | tt | Limit | Run |
|---|---|---|---|
| Negative resistance at 25 MHz, full code | 396 ohm | at least 250 ohm | `signoff sim signoff/nevtal.toml negres --corner tt` |
| DAC smallest step at a major carry | 0.982 LSB | at least 0.5 LSB (project row) | same |
| Frozen code, search bench (trials judged as the logic meets them, see below) | 11 | | `signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0` |
| XOUT amplitude at the frozen code | 0.697 Vpp | 0.5 to 0.9 Vpp | same |
| AMP_LO rise and fall at 0.3 mV/us, code 15's waveform, and the frozen amplitude above the fall | 0.653 and 0.641 Vpp, 8.7 % | | same |
| AMP_LO hysteresis at XOUT, 0.3 mV/us | 1.88 % | 0.5 to 3 % (project row) | same |
| AMP_LO and AMP_HI edges across their 0.3 mV/us windows | 2 and 2 | exactly 2 each (project rows) | same |
| Power, both rails | 0.394 mW | at most 2 mW (stretch 1 mW) | same |
| Jitter, 12 kHz to 20 MHz, .noise estimate | 0.458 ps | at most 1 ps | same |
| Crystal drive held in reset (code 15) | 44.6 uW | at most 100 uW (project row) | same |
| XOUT amplitude, 8 mismatch samples | 0.651 to 0.703 Vpp | 0.5 to 0.9 Vpp | `signoff sim signoff/nevtal.toml calibrated --corner tt` |
| Duty cycle at XOUT 0.5 and 0.9 Vpp | 50.95 and 50.25 % | 45 to 55 % | `signoff sim signoff/nevtal.toml duty --corner tt --samples 0` |
| Duty cycle at 0.5 Vpp, 10 mismatch samples | 50.67 to 51.14 % | 45 to 55 % | `signoff sim signoff/nevtal.toml duty --corner tt` |
| Buffer loop phase margin | 106.9 deg | at least 60 deg | `signoff sim signoff/nevtal.toml bufloop --corner tt` |
| Buffer input settling after VDDD | 15.58 us | at most 20 us | `signoff sim signoff/nevtal.toml startup --corner tt` |
| Core bias settling after VDDA, full code | 8.24 us | at most 1000 us | same |
| Detector gain | 0.732 | at least 0.7 (project row) | `signoff sim signoff/nevtal.toml detector --corner tt` |
| Code steps, whole circuit with the logic | 2 | at least 1 | `signoff sim signoff/nevtal.toml system --corner tt` |
| Clock, whole circuit | 24.989 MHz (lowered by the transient's 0.5 ns steps, see the datasheet) | 24.9 to 25.1 MHz | same |
| Envelope growth at full code | 4.52 % | above 0.1 % (project row) | same |
| Power-up to the frozen code, core model | 7.28 ms (code 12) | at most 15 ms, and 10 ms (project row) | `signoff sim signoff/nevtal.toml model --corner tt` |
| Model's steady amplitude against a transistor run of its own at that code | 3.53 % (0.691 and 0.716 Vpp) | at most 10 % | same |
| Core model's rms current error at the fit codes 4, 16 and 31 | 0.88, 1.49 and 0.94 % | | same |
| Logic testbench failures and unknown outputs | 0 and 0 | 0 | `signoff sim signoff/nevtal.toml rtl` |
| Logic through the OpenROAD flow: violations, slack at slow and fast corners | 0, 0.358 ns, 0.115 ns | 0, at least 0, at least 0 | `signoff sim signoff/nevtal.toml flow` |

The search bench judges each trial as the logic meets it. XOUT steps at once to the trial code's drive sweep at the motional current on which the code before ended, AMP_LO's state is carried over, and the envelope then meets AMP_LO's rise or fall at the search's rate on its way to the code's steady amplitude; after the fifth trial the check period raises a code whose AMP_LO stays low, as the logic does. Both trips come from the bench's own 0.3 mV/us windows on the detector cells, driven by code 15's own XOUT waveform. It froze 11, 12, 10 and 10 at tt, ss_hot, ss_cold and ff_cold (at ff_cold after one raise of the check period), where the logic on the core model froze 12, 12, 11 and 11, because the model's amplitude at a code and its fitted trips differ by a few per cent from the transistors'; the datasheet (section 6) gives each trial and the reason for each difference.

Each drawn block also has its own configuration, signoff/xo_core.toml, signoff/idac.toml and signoff/clkbuf.toml, which ends SIGNOFF PASS: DRC with no error, LVS with a match, and one row on the extracted block (the core's negative resistance from a bench current, 317 ohm at ss_hot and 404 ohm at tt; the DAC's smallest step, 1.007 to 1.019 LSB; the buffer's duty cycle at 0.5 Vpp, 50.93 to 51.17 %).

The CI run catches five planted faults, each a patch in tests/faults that signoff applies to a copy. In signoff/nevtal.toml: a core NMOS with one finger (negative resistance, after `make layout`), a reversed code bus (DAC step), the logic deciding from AMP_HI (logic testbench), and a detector sink drawn 0.64 um long, whose trips put the model's AMP_LO out of reach (the power-up row at tt alone, powerup_typical, 16 ms without VALID). In signoff/idac.toml, a DAC unit on the wrong bit line in the layout script fails LVS.

The figures at the other corners are in the datasheet, doc/datasheet.rst. Every item that is not met or not characterised yet is in `signoff/pending`, and the CPU time of each bench is in doc/cpu_time.rst. A whole CI run on commit eea0249 took 37.4 minutes and 220 CPU minutes on 8 cores, over the 30 minutes and 200 CPU minutes aimed at, and is listed there as open (ci_time).

## 2. Setting up and running

Two commands set up a fresh machine. The first installs what the project uses and passes the tests. The second runs the main job, the whole circuit with the calibration logic and the search on transistors at tt, and prints its figures.

```
.ci/run
make sim
```

`.ci/run` installs its apt and pip packages, then calls `make test`, which runs the pytest tests of the measurement code and then `signoff run` on every configuration in signoff/; the Icarus testbench of the calibration logic runs there as the rtl bench (`make rtl-test`). It ends by printing signoff/pending. `make plots` redraws the datasheet's curves from the runs of `make sim`; it needs matplotlib, which the tests do not use and `.ci/run` does not install. `make layout` writes the drawn blocks' GDS files, and `make layout-plots` their pictures.

`make model` compiles the Verilog-A core model with OpenVAF and builds the logic as a Verilator library for the model bench's d_cosim, and `make flow` runs the kit's stock OpenROAD flow on the logic (flow/run.py) and draws the routed block.

Four recorded runs are too long for CI and are make targets: `make mismatch-corners` runs the search and the buffer with their fixed mismatch seeds at ss_cold and ff_cold, `make crossings` runs each block's shortest bench at the corner crossings of bench/crossings.toml, `make model-records` runs power-up on the model at 15 and 25 ohm and with reset held, at tt and ss_cold (the 50 ohm runs are the model bench of the sign-off), and `make startup-noise` runs the whole circuit on transistors from circuit noise to the first decision (about two hours of one core). Their results are in doc/datasheet.rst (sections 7 and 10) and doc/crossings.rst. Each goes on after a missed row and fails at the end. Only `make model-records` has been run since the search bench came to judge its trials at the search's rate and START gained its early end; the mismatch corners, the crossings and the start-up from noise give the earlier bench's and logic's results, and the datasheet says so.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It also needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, OpenVAF, the OpenROAD flow scripts under $FLOW_HOME, KLayout (the program for the layout scripts and its Python module for the rule check), Magic and Netgen for signoff's DRC, LVS and extraction, and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, so the design is not signed off.

## 3. Layout of the project

The sources are arranged as given below.

| Folder | Content |
|---|---|
| design/ | one hand-written SPICE subcircuit a block, and the top level nevtal.sp |
| layout/ | one KLayout script a drawn block (xo_core, idac, clkbuf) and the own rule check rules.py |
| rtl/ | calibration logic nevtal_cal, its d_cosim wrapper and its Icarus testbench |
| model/ | Verilog-A core model and amplitude window model |
| flow/ | stock OpenROAD flow script, settings and constraints of the logic |
| bench/ | ngspice decks, the crystal model and the Python benches |
| nevtal/ | measurement code (phasors, crossings, negative resistance, jitter) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and planted faults |
| doc/ | datasheet, design review, corner crossings, CPU times and design notes |
