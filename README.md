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

The table below gives the figures at the typical corner (tt: 3.3 V, 1.2 V, 27 C). Every figure comes from the schematic: no block is drawn yet, so no figure is from an extracted layout. Each names the `signoff sim` run that made it.

RESULTS_TABLE

The figures at the other corners, and every row that is not met yet, are in `signoff/pending` and in doc/cpu_time.rst for run times.

## 2. Setting up and running

Two commands set up a fresh machine. The first installs what the project uses and passes the tests. The second runs the main job, the whole circuit with the calibration logic and the search on transistors at tt, and prints its figures.

```
.ci/run
make sim
```

`.ci/run` installs its apt and pip packages, then calls `make test`, which runs the pytest tests of the measurement code, the Icarus testbench of the calibration logic, and `signoff run` on every configuration in signoff/. It ends by printing signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It also needs ngspice 45 with d_cosim, Icarus Verilog and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, so the design is not signed off.

## 3. Layout of the project

The sources are arranged as given below.

| Folder | Content |
|---|---|
| design/ | one hand-written SPICE subcircuit a block, and the top level nevtal.sp |
| rtl/ | calibration logic nevtal_cal, its d_cosim wrapper and its Icarus testbench |
| bench/ | ngspice decks, the crystal model and the Python benches |
| nevtal/ | measurement code (phasors, crossings, negative resistance, jitter) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and planted faults |
| doc/ | design review, CPU times and design notes |
