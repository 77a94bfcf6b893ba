.. ============================================================================
.. datasheet.rst -- Nevtal 25 MHz self-calibrating crystal oscillator
.. ============================================================================

Nevtal datasheet
================

1. Description
--------------

Nevtal is a 25 MHz Pierce crystal oscillator for the reference clock of an
Ethernet or optical-link PHY, on IHP SG13G2. The amplifier is a complementary
current-reuse stack of one sg13_hv NMOS and one sg13_hv PMOS that share XIN and
XOUT and carry the same bias current. The PMOS source is bypassed by about
120 pF, so both transconductances act on XOUT at 25 MHz and the input-referred
noise power of the pair is half that of either device.

A 5-bit binary-weighted DAC sets the core current in steps of 5 uA (1.25 uA
units mirrored by 4). A peak detector and a two-threshold window comparator
report the amplitude at XOUT as AMP_LO and AMP_HI. The calibration logic
starts at full code, waits for AMP_LO, searches for the lowest code that keeps
AMP_LO high and freezes it. A self-biased, AC-coupled sg13_lv inverter chain
squares XOUT into a 1.2 V clock. The block diagram is given below.

.. code-block:: text

    VDDA 3.3 V                                                     VDDD 1.2 V
      |                                                                |
    IBIAS --> [bias] --VBN--> [idac] <--CODE[4:0]-- [nevtal_cal] <-- CAL_CLK RST_N WAIT_SHORT
                 |              | IDAC                  ^    |
                 |              v                       |    +--> VALID FAIL IN_WINDOW
                 |        +-[xo_core]-+          AMP_LO AMP_HI
                 |        |           |                 |
         XIN o---+--------+           +--------o XOUT   |
            [xo_cload]  |crystal|   [xo_cload]   |      |
                                                 +--> [pkdet] --VPK VTL VTH--> [wincomp]
                                                 +--> [clkbuf] --> CLK

The core, the DAC and the buffer are drawn (section 11). Every transistor
figure below was simulated with them extracted from their layouts, and with
the bias, the load capacitors, the detector, the comparators and the top
level's nets as schematics with estimated wire loads; such figures are
marked "extracted". Figures marked "model" come from the Verilog-A core model
(section 9), and the calibration logic's figures from its Icarus testbench
and the OpenROAD flow (section 12).

2. Ports
--------

The ports of the IP are listed below.

========== ========= ============ =================================================
Port       Direction Domain       Function
========== ========= ============ =================================================
VDDA       supply    2.97-3.63 V  core, DAC, bias, detector and comparators
VDDD       supply    1.08-1.32 V  clock buffer, comparator outputs and logic
VSS        ground                 common ground
XIN, XOUT  analog    VDDA         crystal pins
IBIAS      input     VDDA         10 uA into the pin from a source on VDDA
CAL_CLK    input     VDDD         1 MHz calibration clock
RST_N      input     VDDD         reset, active low; release starts calibration
WAIT_SHORT input     VDDD         test pin: blanking, waits and timeout of 16 cycles
CLK        output    VDDD         25 MHz clock, rated load 0.2 pF
VALID      output    VDDD         code frozen, clock valid
FAIL       output    VDDD         no amplitude flag within the start-up timeout
IN_WINDOW  output    VDDD         amplitude between the two thresholds
CODE[4:0]  output    VDDD         DAC code
========== ========= ============ =================================================

3. Operating conditions and corners
-----------------------------------

The IP is characterised at the four corners below. The slow corners use the
wcs resistor and capacitor models and the fast corner the bcs models.

======== ===== ====== ====== ===========
Corner   MOS   VDDA   VDDD   Temperature
======== ===== ====== ====== ===========
tt       tt    3.3 V  1.2 V  27 C
ss_hot   ss    2.97 V 1.08 V 105 C
ss_cold  ss    2.97 V 1.08 V -40 C
ff_cold  ff    3.63 V 1.32 V -40 C
======== ===== ====== ====== ===========

4. Crystal
----------

The IP is characterised with one crystal class, a 25 MHz AT-cut fundamental
crystal in a 3.2 x 2.5 mm or 2.5 x 2.0 mm package, modelled as a
Butterworth-Van Dyke circuit. The 8 pF load is that of Kyocera's CX2520SB
crystal units (specification table). C0 and C1 follow the measured units in
Abracon's Quartz Crystal Test Report, ABM8-Series Crystal parameters & Spice
Model, scaled to 25 MHz and rounded to the worst case. The values are given
below.

============================ ============ =====================================
Parameter                    Value        Note
============================ ============ =====================================
Load frequency               25.000 MHz   at 8 pF
Motional capacitance C1      3.0 fF
Shunt capacitance C0         3.0 pF       worst case
ESR R1                       50 ohm       worst case, every bench
Motional inductance L1       13.51 mH     series frequency 24.99659 MHz
Envelope time constant       0.54 ms      2 L1 / R1 at 50 ohm
Drive level                  100 uW       maximum
============================ ============ =====================================

Each pin is loaded by about 16 pF: 14.5 pF of cap_cmim in the IP, 1 pF of pad
and package, and the core, detector and buffer inputs. Every figure below is
taken at the worst-case ESR of 50 ohm. A crystal of lower ESR needs less
current, so the search ends at a lower code with coarser steps, and its
envelope settles more slowly. The ESR range over which the window and the
power-up time hold is given in section 10.

5. Calibration sequence and VALID
---------------------------------

The calibration sequence is listed below. CAL_CLK runs at 1 MHz. WAIT_SHORT
sets the blanking, every wait, the timeout and every watchdog period to 16
cycles.

========== ======================= ===========================================
State      CODE                    Leaves when
========== ======================= ===========================================
RESET      15                      RST_N is high
START      31                      AMP_LO is high after 512 cycles of
                                   blanking (FAIL rises after 8192 cycles
                                   without it, and START keeps waiting)
SEARCH     result with the bit     the bit's wait ends (2800, 2500, 2100, 1700
           under test cleared      and 1300 cycles for bits 4 to 0); AMP_LO
                                   high keeps the bit cleared
FROZEN     result, raised by the   reset, or a lost oscillation (to START)
           watchdog at most twice
========== ======================= ===========================================

RESET holds code 15 rather than 31, so a crystal held in reset is driven well
below its 100 uW (section 6, and the model run with reset held in section
10). AMP_LO and AMP_HI pass through two-flop synchronisers. The comparator
outputs are held low while VDDA is absent, so VDDD may rise first.

VALID is asserted when the search ends and the code is frozen. It means that
the oscillator runs at a calibrated code and CLK is valid. While VALID is
high, a watchdog raises CODE by one after AMP_LO has been low for one
watchdog period, at most twice above the searched code, and VALID stays
asserted through both raises. A change of CODE while VALID is high is a
correction of a code frozen low or of a drift, not a loss of the clock. The
watchdog period is 8000 cycles (8 ms), except the first one after the freeze,
which is 2000 cycles until AMP_LO has been seen high in FROZEN or the code
has been raised. That check period raises a code whose steady amplitude lies
inside AMP_LO's hysteresis, which the search keeps while the envelope falls
from the trial above but which cannot raise AMP_LO again
(doc/notes/hysteresis-band-freeze.md). A third period of AMP_LO low means
that the oscillation is lost: VALID is deasserted, about 24 ms after the
amplitude flag fell, and calibration restarts from START at code 31, with
FAIL raised if the flag has not returned within a further 8.2 ms. A supply
that returns later therefore gets a fresh search and never meets a code
raised without bound. The power-up time is taken at the last change of
CODE while VALID is high, not at the rise of VALID.

The crystal drive during calibration comes from the model runs of section 9.
At code 31 in START the drive peaks at 21.0 to 27.9 uW, because AMP_LO is
seen near 0.6 Vpp and the search then lowers the code, and over the whole
power-up it peaks at 49.7 to 57.7 uW during the search. With reset held
first, START begins at a settled amplitude and peaks higher (section 10).
No model run went above 100 uW.

6. Characteristics
------------------

The figures below come from one CI run of ``make test`` (``signoff run
signoff/nevtal.toml``) on the committed design, one run per bench and corner
without mismatch. Each figure's bench is named in its row, and each can be
repeated alone by ``signoff sim signoff/nevtal.toml BENCH --corner CORNER
--samples 0``. signoff labels such rows "met on the schematic", because part
of the circuit is still a schematic. The system runs end after the first
decision of the search, with WAIT_SHORT high. The crystal drive is the
motional current's power in 50 ohm at the steady amplitude.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 10 13 10 9

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench
     - Source
   * - Negative resistance, full code
     - 396 ohm
     - 306 ohm
     - 397 ohm
     - 479 ohm
     - >= 250 ohm
     - negres
     - extracted
   * - Frozen code
     - 11
     - 13
     - 11
     - 10
     -
     - calibrated
     - extracted
   * - XOUT amplitude, frozen code
     - 0.697 Vpp
     - 0.689 Vpp
     - 0.663 Vpp
     - 0.717 Vpp
     - 0.5 to 0.9 Vpp
     - calibrated
     - extracted
   * - XOUT amplitude, code below
     - 0.652 Vpp
     - 0.649 Vpp
     - 0.605 Vpp
     - 0.679 Vpp
     -
     - calibrated
     - extracted
   * - XOUT amplitude, code above
     - 0.735 Vpp
     - 0.726 Vpp
     - 0.733 Vpp
     - 0.751 Vpp
     -
     - calibrated
     - extracted
   * - AMP_LO rise at XOUT, frozen code's sweep
     - 0.701 Vpp
     - 0.673 Vpp
     - 0.651 Vpp
     - 0.715 Vpp
     -
     - calibrated
     - extracted
   * - AMP_LO fall at XOUT, frozen code's down ramp
     - 0.583 Vpp
     - 0.490 Vpp
     - 0.445 Vpp
     - 0.643 Vpp
     -
     - calibrated
     - extracted
   * - AMP_HI trip at XOUT
     - 0.828 Vpp
     - 0.810 Vpp
     - 0.805 Vpp
     - 0.861 Vpp
     -
     - calibrated
     - extracted
   * - AMP_LO rise, slow ramp, sine
     - 0.647 Vpp
     - 0.620 Vpp
     - 0.572 Vpp
     - 0.678 Vpp
     -
     - detector
     - extracted
   * - AMP_LO fall, slow ramp, sine
     - 0.635 Vpp
     - 0.607 Vpp
     - 0.562 Vpp
     - 0.669 Vpp
     -
     - detector
     - extracted
   * - AMP_LO hysteresis, slow ramp
     - 1.82 %
     - 2.14 %
     - 1.83 %
     - 1.30 %
     - 0.5 to 3 %
     - detector
     - extracted
   * - AMP_HI rise, fast ramp, sine
     - 0.816 Vpp
     - 0.777 Vpp
     - 0.722 Vpp
     - 0.861 Vpp
     -
     - detector
     - extracted
   * - Detector gain
     - 0.740
     - 0.715
     - 0.734
     - 0.754
     - >= 0.7
     - detector
     - extracted
   * - Power, both rails, frozen code
     - 0.402 mW
     - 0.354 mW
     - 0.282 mW
     - 0.476 mW
     - <= 2 mW at tt
     - calibrated
     - extracted
   * - Jitter, .noise estimate
     - 0.458 ps
     - 0.521 ps
     - 0.433 ps
     - 0.411 ps
     - <= 1 ps
     - calibrated
     - extracted
   * - Jitter from the noise at XOUT alone
     - 0.336 ps
     - 0.349 ps
     - 0.295 ps
     - 0.325 ps
     -
     - calibrated
     - extracted
   * - Crystal drive, frozen code
     - 32.3 uW
     - 36.1 uW
     - 32.5 uW
     - 29.7 uW
     - <= 100 uW
     - calibrated
     - extracted
   * - Crystal drive, held in reset (code 15)
     - 45.0 uW
     - 42.9 uW
     - 53.4 uW
     - 44.2 uW
     - <= 100 uW
     - calibrated
     - extracted
   * - Duty cycle, XOUT 0.5 Vpp
     - 50.95 %
     - 50.94 %
     - 50.95 %
     - 51.15 %
     - 45 to 55 %
     - duty
     - extracted
   * - Duty cycle, XOUT 0.9 Vpp
     - 50.25 %
     - 50.45 %
     - 50.63 %
     - 50.17 %
     - 45 to 55 %
     - duty
     - extracted
   * - Buffer loop phase margin
     - 106.9 deg
     - 107.2 deg
     - 104.3 deg
     - 106.4 deg
     - >= 60 deg
     - bufloop
     - extracted
   * - Core bias settling
     - 8.24 us
     - 9.00 us
     - 11.33 us
     - 7.19 us
     - <= 1000 us
     - startup
     - extracted
   * - Buffer input settling
     - 15.58 us
     - 15.39 us
     - 16.52 us
     - 14.99 us
     - <= 20 us
     - startup
     - extracted
   * - DAC smallest step at a major carry
     - 0.982 LSB
     - 0.986 LSB
     - 0.993 LSB
     - 0.977 LSB
     - >= 0.5 LSB
     - negres
     - extracted
   * - Code steps, whole circuit
     - 2
     - 2
     - 2
     - 2
     - >= 1
     - system
     - extracted
   * - Clock, whole circuit
     - 24.990 MHz
     - 24.988 MHz
     - 24.987 MHz
     - 24.991 MHz
     - 24.9 to 25.1 MHz
     - system
     - extracted
   * - Envelope growth at full code
     - 4.52 %
     - 3.90 %
     - 4.28 %
     - 4.54 %
     - >= 0.1 %
     - system
     - extracted

AMP_LO's trips are given twice. The detector bench drives XOUT with a pure
sine through 10 kohm and 15.5 pF and ramps its amplitude, once at 6.7 mV/us
and once ten times slower across the lower threshold. The slower ramp moves
the rise by -1.3 to -1.9 % and the fall by +2.3 to +2.9 % against the faster
one, so its hysteresis of 1.3 to 2.1 % is the static figure a settling
envelope meets. The calibrated bench reads the trips on the oscillating core
while its drive ramps in about 12 us, faster than the 3.4 us self-bias of XIN
settles. Its fall lies 4 to 21 % below the detector bench's static fall. The
cause is not isolated, so the frozen amplitude's margin is taken against the
static fall: 9.6 % at tt, 13.6 % at ss_hot, 18.0 % at ss_cold and 7.1 % at
ff_cold. The disagreement is listed as open (amp_lo_fall_search), and so is
AMP_LO's extra pulse at each slow-ramp trip (amp_lo_chatter), because the
lower comparator's hysteresis of about 2 mV at VPK lies below the detector's
4 mV pp ripple.

7. Mismatch
-----------

Mismatch runs at tt in CI, with fixed seeds, as the specification's mismatch
rows ask. Over its 8 samples of the search (``signoff sim signoff/nevtal.toml
calibrated --corner tt``), the frozen code was 11 or 12 and the XOUT
amplitude 0.694 to 0.742 Vpp; power 0.397 to 0.430 mW, jitter 0.458 to
0.465 ps, crystal drive 32.0 to 36.4 uW at the frozen code and 44.5 to
46.1 uW in reset, and AMP_HI trip 0.823 to 0.841 Vpp at XOUT. Over 10 samples
of the buffer at 0.5 Vpp (``signoff sim signoff/nevtal.toml duty --corner
tt``), the duty cycle was 50.67 to 51.14 %.

The same fixed seeds were run at the extreme corners by ``make
mismatch-corners`` (8 samples of the search and 10 of the buffer at 0.5 Vpp
at ss_cold and ff_cold). Every row was met. The spread over the samples is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - ff_cold
     - Limit
   * - Frozen code
     - 11 to 12
     - 10 to 11
     -
   * - XOUT amplitude, frozen code
     - 0.656 to 0.712 Vpp
     - 0.717 to 0.751 Vpp
     - 0.5 to 0.9 Vpp
   * - Jitter, .noise estimate
     - 0.432 to 0.437 ps
     - 0.411 to 0.419 ps
     - <= 1 ps
   * - Power, both rails
     - 0.280 to 0.299 mW
     - 0.472 to 0.506 mW
     -
   * - Crystal drive, held in reset
     - 53.0 to 55.3 uW
     - 43.8 to 45.3 uW
     - <= 100 uW
   * - AMP_HI trip at XOUT
     - 0.785 to 0.815 Vpp
     - 0.853 to 0.872 Vpp
     -
   * - Duty cycle, XOUT 0.5 Vpp
     - 50.74 to 51.15 %
     - 50.89 to 51.36 %
     - 45 to 55 %

The corner crossings that the specification's ranges allow, run by ``make
crossings``, are reported in doc/crossings.rst. Every row was met there.

8. Noise estimate
-----------------

The jitter is an estimate from .noise, not a transient figure, because
ngspice has no periodic noise analysis. The calibrated bench holds the core
at the frozen code's bias with the motional arm removed and C0 kept,
integrates the noise at the buffer's first stage over 25 MHz plus and minus
12 kHz to 20 MHz, counts half of it as phase and divides by the slope of a
0.5 Vpp sine carried to that node. The jitter from the noise at XOUT alone
counts only the noise that reaches XOUT, so the rest of the estimate is the
buffer's own share. Both parts are given below (calibrated bench, extracted,
the CI run of section 6).

============================== ========= ========= ========= =========
Jitter, .noise estimate         tt        ss_hot    ss_cold   ff_cold
============================== ========= ========= ========= =========
Whole estimate                 0.458 ps  0.521 ps  0.433 ps  0.411 ps
Noise at XOUT alone            0.336 ps  0.349 ps  0.295 ps  0.325 ps
Buffer's share (rss remainder) 0.311 ps  0.387 ps  0.317 ps  0.252 ps
============================== ========= ========= ========= =========

The spectra at tt are shown below (the calibrated bench's noise.dat_xout and
noise.dat, drawn by doc/plots.py). The shaded bands are the two integration
bands.

.. image:: img/noise_spectrum.png

9. Power-up on the core model
-----------------------------

The core model (model/xo_core_model.va, compiled by OpenVAF with ``make
model``) is a saturating transconductance set by the code, continuous in
time. With v = V(XIN) - vmid, the current into XOUT is

.. code-block:: text

   i = isat(code) tanh(gm(code) v / isat(code)) + gout (V(XOUT) - vmid)
       + (V(XOUT) - V(XIN)) / rfb + capacitances cin, cout and cfb

   gm(code)   = gm_zero + gm_step code + gm_curve code^2
   isat(code) = isat_step code + isat_curve code^2

where the code is read from the logic's five code pins through a 1 us lag.
A second module (model/amp_window_model.va) turns XOUT into AMP_LO and
AMP_HI: the envelope is taken from the mean square of XOUT's swing, and each
flag rises and falls at fitted XOUT amplitudes.

The model bench (bench/model.py, the model bench of signoff/nevtal.toml)
fits every parameter at the corner it is given, from block simulations of
the same netlists that signoff simulates:

- gm from the IP's two-port at 25 MHz at codes 10, 11, 20 and 31, and gout,
  rfb and the capacitances as its mean over codes 10, 20 and 31, each less
  the load capacitors' own two-port;
- isat at codes 11 and 31 from the core's large-signal fundamental current
  on the calibrated bench's drive sweep (the drive current stands in for the
  motional arm, and the IP's current at XOUT follows from it). XOUT clips
  near ground at high codes, which a tanh does not follow, so isat is set
  where it matters: in the model's own network, its describing function
  must cross 50 ohm at the XOUT amplitude where the transistors do. isat
  passes through the origin, since a line with an intercept put the model
  18 % high at code 8 (doc/notes/model-isat-fit.md). The rms error of the
  tanh against the measured in-phase transconductance, up to that
  amplitude, is printed as fit_code_N_current_error_pct;
- AMP_LO's and AMP_HI's rise and fall on the detector and comparators
  alone, with XOUT driven by a sine through 10 kohm and 15.5 pF: a quick
  rising survey, then a 3 mV/us triangle from 10 % below each rise to 1 %
  above it and back. A trip not seen on the survey is printed as beyond the
  sweep, and the model then never raises that flag.

It then runs power-up in ngspice: the model, the load capacitors (the kit's
cap_cmim netlist), the pads, the crystal of section 4 at 50 ohm with its
motional arm started at the thermal amplitude (kT per mode), and nevtal_cal
through d_cosim (built by Verilator, ``make model``), with full waits. The
run ends once VALID and AMP_LO have both been high for five envelope time
constants (2.7 ms at 50 ohm), so that a late watchdog step is seen, or at
16 ms if VALID has not risen by then; frozen_ms is then the run's length
and is printed as a lower bound. Last, the transistor circuit runs at the
code held at the end with the calibrated bench's method, and the two steady
amplitudes are compared. CAL_CLK is a squared sine, since the breakpoints of
a pulse source damped the crystal (doc/notes/clock-breakpoint-damping.md).

The model bench's figures at each corner, from the CI run of section 6, are
given below. The fits and the transistor amplitude come from the bench's own
simulations of the extracted core, DAC and buffer (the trips from the
detector and comparators, which are schematics), and the power-up figures
from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 13 13

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Source
   * - gm at code 31 (two-port)
     - 6.10 mS
     - 4.95 mS
     - 6.90 mS
     - 7.36 mS
     - 
     - extracted
   * - isat at code 11
     - 206 uA
     - 204 uA
     - 222 uA
     - 199 uA
     - 
     - extracted
   * - isat at code 31
     - 291 uA
     - 315 uA
     - 354 uA
     - 266 uA
     - 
     - extracted
   * - Steady XOUT at code 11, sweep
     - 0.712 Vpp
     - 0.627 Vpp
     - 0.684 Vpp
     - 0.752 Vpp
     - 
     - extracted
   * - AMP_LO rise, slow ramp
     - 0.653 Vpp
     - 0.629 Vpp
     - 0.578 Vpp
     - 0.685 Vpp
     - 
     - schematic
   * - AMP_LO fall, slow ramp
     - 0.633 Vpp
     - 0.602 Vpp
     - 0.560 Vpp
     - 0.665 Vpp
     - 
     - schematic
   * - AMP_HI rise, slow ramp
     - 0.815 Vpp
     - 0.772 Vpp
     - 0.715 Vpp
     - 0.862 Vpp
     - 
     - schematic
   * - AMP_HI fall, slow ramp
     - 0.787 Vpp
     - 0.746 Vpp
     - 0.698 Vpp
     - 0.845 Vpp
     - 
     - schematic
   * - Power-up to the frozen code
     - 11.79 ms
     - 12.16 ms
     - 13.66 ms
     - 11.62 ms
     - <= 15 ms
     - model
   * - VALID
     - 11.79 ms
     - 12.16 ms
     - 11.66 ms
     - 11.62 ms
     - 
     - model
   * - Frozen code
     - 11
     - 12
     - 10
     - 10
     - 
     - model
   * - Steady XOUT amplitude, model
     - 0.703 Vpp
     - 0.669 Vpp
     - 0.625 Vpp
     - 0.690 Vpp
     - 
     - model
   * - Steady XOUT amplitude, transistors
     - 0.712 Vpp
     - 0.649 Vpp
     - 0.601 Vpp
     - 0.716 Vpp
     - 
     - extracted
   * - Model against transistors
     - 1.23 %
     - 3.08 %
     - 4.00 %
     - 3.70 %
     - <= 10 %
     - model
   * - Peak crystal drive in START
     - 27.1 uW
     - 27.9 uW
     - 21.0 uW
     - 26.9 uW
     - 100 uW (crystal)
     - model
   * - Peak crystal drive, whole run
     - 53.4 uW
     - 49.7 uW
     - 57.7 uW
     - 51.7 uW
     - 100 uW (crystal)
     - model
   * - Run length
     - 14.50 ms
     - 14.86 ms
     - 16.37 ms
     - 14.32 ms
     - 
     - model


The model lay 1.2 to 4.0 % from the transistors at its frozen code, and it
froze within 13.7 ms at every corner. At tt and ff_cold it froze at the
same code as the search bench (11 and 10), at ss_hot and ss_cold one code
lower (12 and 10), because it takes AMP_LO's trips from the static ramp,
which lie below the search bench's (section 6). At ss_cold the
code first froze at 9, inside AMP_LO's hysteresis, and the check period
raised it 2 ms later. With isat fitted at codes 11 and 31 through the
origin, isat peaks near code 25, so the model's steady amplitude stays
between 1.02 and 1.07 Vpp from code 24 to 31; only START uses those codes.
Power-up at tt is shown below (section 13 has the other curves).

.. image:: img/powerup_model.png

The full start-up from circuit noise on transistors (``make startup-noise``,
bench/startup_noise.py, at tt) runs the whole circuit with the core, DAC and
buffer extracted, the cited crystal at rest, the logic through d_cosim with
WAIT_SHORT high, and a seeded current source between XIN and XOUT of
2.88 pA/rtHz (the .noise density that the core and resistors put across the
crystal's pins at 25 MHz, seed 1). It reached AMP_LO's flag at 1.150 ms and
the first decision at 1.169 ms (code 23). Its motional current grew at
12.78 per ms (e-folding time 78.3 us, fitted from 0.45 to 0.92 ms with
0.06 % rms error), against 13.13 per ms (76.2 us) on the model at tt over the
same span. The model reaches the flag later (1.39 ms), because it starts
from the crystal's thermal amplitude alone, without the circuit's noise. The
run took 6,661 s of CPU time on one core.

10. ESR range and reset held
----------------------------

A crystal of lower ESR needs less current, so its search ends at a lower
code, where the steps are coarser, and its envelope settles more slowly. The
model runs at 15 and 25 ohm at tt and ss_cold (``make model-records``,
bench/records.toml, which also sweeps the saturation at code 3) are given
below beside the 50 ohm runs of section 9. Each run compares the model with
the transistors at its frozen code and at its own ESR.

======= ======= ========= ====== =========== =========== ======= ===========
ESR     Corner  frozen_ms Code   Model       Transistors Error   Peak drive
======= ======= ========= ====== =========== =========== ======= ===========
15 ohm  tt      12.25     7      0.700 Vpp   0.809 Vpp   13.5 %  29.6 uW
15 ohm  ss_cold 12.01     6      0.677 Vpp   0.859 Vpp   21.2 %  39.3 uW
25 ohm  tt      14.01     8      0.695 Vpp   0.771 Vpp   9.9 %   42.2 uW
25 ohm  ss_cold 11.81     7      0.654 Vpp   0.788 Vpp   17.0 %  53.5 uW
50 ohm  tt      11.79     11     0.703 Vpp   0.712 Vpp   1.2 %   53.4 uW
50 ohm  ss_cold 13.66     10     0.625 Vpp   0.601 Vpp   4.0 %   57.7 uW
======= ======= ========= ====== =========== =========== ======= ===========

Every run froze within the 15 ms power-up time (at 25 ohm and tt the check
period raised the code once, 2 ms after VALID), and every steady amplitude
lies in the 0.5 to 0.9 Vpp window on both the model and the transistors.
Below 50 ohm, however, the model lies 10 to 21 % below the transistors at
codes 6 to 8, outside the 10 % of the agreement row: the tanh fitted at
codes 3, 11 and 31 does not follow the core's compression there, and the
transistors' amplitude at the model's code reaches 0.86 Vpp. The ESR range
from 15 to 50 ohm therefore holds on the model, and is indicative only below
50 ohm (model_esr_range in signoff/pending). An earlier set of these runs,
with isat fitted as a line with an intercept, froze at 21.95 ms at 15 ohm
and ss_cold (doc/notes/model-isat-fit.md).

With RST_N held for 8 ms (model_reset_held of bench/records.toml), the
amplitude settles at code 15 and the crystal drive is 53.5 uW at tt and
57.8 uW at ss_cold on the model (0.869 and 0.845 Vpp), against the 100 uW
limit; the transistors give 45.0 and 53.4 uW at code 15 (section 6). After
the release, START meets AMP_LO high at once, and the drive in START peaks
at 66.0 uW at tt and 81.2 uW at ss_cold. The code then froze at 11 and 10,
10.92 and 12.92 ms after the release.

11. Layout
----------

The core, the DAC and the buffer are drawn, each by one KLayout script in
layout/ with the kit's PCells (``make layout`` writes build/layout/CELL.gds).
The load capacitors, the bias, the detector, the comparators and the top
level are not drawn yet; their wiring is still estimated. The figures below
come from ``signoff run signoff/CELL.toml`` on each block, which passed DRC
with no error and LVS with a match. The device count is that of the
extracted netlist, in which Magic gives every gate finger, resistor segment
and MIM plate its own device.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 44

   * - Block
     - Area
     - Devices, schematic / extracted
     - Wiring capacitance
     - Matching
   * - xo_core
     - 37,110 um2
     - 13 / 66
     - 2,467 fF
     - NMOS and PMOS of the stack interdigitated in five blocks (6 PMOS, 6
       NMOS, 12 PMOS, 6 NMOS, 6 PMOS fingers); the 1 to 4 mirror in a row
       S S D S S about its diode
   * - idac
     - 1,219 um2
     - 36 / 66
     - 160 fF
     - 31 units in a 3 by 11 common-centroid array, each bit's units
       symmetric about the centre, with 30 dummies around them inside a
       substrate ring; the five source switches beside it
   * - clkbuf
     - 13,044 um2
     - 16 / 38
     - 635 fF
     - none needed; the coupling MIM's bottom plate is on XOUT

Most of the core's area is its bypass at VP: 20 thick-oxide MOS fingers of
34 um by 29 um under four 74 um MIM plates, about 120 pF. Most of its wiring
capacitance lies across that bypass and adds to it, and most of the buffer's
lies across its 40 pF and 12 pF capacitors. The DAC's array, by bit, is
given below by bit (D is a dummy).

.. code-block:: text

     D D D D D D D D D D D
   D 4 3 4 2 4 3 4 2 4 3 4 D
   D D 4 3 4 1 0 1 4 3 4 D D
   D 4 3 4 2 4 3 4 2 4 3 4 D
     D D D D D D D D D D D

Two of the kit's rules are also measured by layout/rules.py on every drawn
block: every part of an N+ area outside a well within 20 um of a substrate
tie (LU.b), and the space beside wide metal. Both counts are zero (rules
bench in CI).

.. image:: img/layout_xo_core.png

.. image:: img/layout_idac.png

.. image:: img/layout_clkbuf.png

The pictures are drawn from the GDS files by doc/layout_plots.py (``make
layout-plots``).

12. Calibration logic
---------------------

The logic (rtl/nevtal_cal.sv) is synthesisable SystemVerilog. Its
self-checking Icarus testbench (rtl/tb_nevtal_cal.sv, ``make rtl-test``, the
rtl bench) runs the search against forced comparator outputs and against a
behavioural oscillator whose steady amplitude per code and envelope time
constant are the core model's at tt (section 9: 0.546, 0.916, 1.067 and
1.024 Vpp at codes 8, 16, 24 and 31, and 451 us near equilibrium). It ends
with failures = 0 and unknown_outputs = 0 (reset test). Its cases cover the
search order and waits, the blanking, VDDA late after VDDD, an asynchronous
reset, the watchdog's raises with VALID held (a drift of 0.92 after the
freeze of 0.88 ends two codes up), a lost oscillation (VALID falls 24.00 ms after
the flag, START at code 31, FAIL 8.19 ms later), AMP_LO returning 50 ms
later (a fresh search), and a code inside a 2 % hysteresis band (raised by
the check period, frozen at 12.91 ms). With a 1.8 ms envelope (a 15 ohm
crystal) one case of four freezes one code low; the check period raises it
and the code is frozen at 18.16 ms, over the 15 ms power-up time, which
stays a listed miss of the testbench.

The logic goes through the kit's stock OpenROAD flow by one short script
(``make flow``, flow/run.py with flow/config.mk and flow/nevtal_cal.sdc), at
1 MHz with CORNERS = slow fast and a derate of 5 % on every cell and net.
AMP_LO, AMP_HI, RST_N and WAIT_SHORT are asynchronous to CAL_CLK and are
bounded to 100 ns into their first registers. The results of the flow
bench in the CI run of section 6 are given below.

================================== ============= =======
Flow figure                        Value         Limit
================================== ============= =======
Routing, antenna and final checks  0 violations  0
Worst slack, slow corner           0.349 ns      >= 0
Worst slack, fast corner           0.115 ns      >= 0
Standard cells (fill excluded)     355
Cell area                          4,808 um2
Core area                          10,827 um2
Die area, with the power ring      20,044 um2
================================== ============= =======

The worst slack at both corners is a hold check. The fast corner's figure is
the flow's hold repair margin of 0.1 ns, and setup slack is about 97 ns at
the slow corner on the 100 ns input bound. The routed block is shown below
(metal layers only, drawn by doc/layout_plots.py in ``make flow``).

.. image:: img/layout_nevtal_cal.png

13. Curves
----------

The curves below are drawn by doc/plots.py (``make plots``, which needs
matplotlib) from the run folders of ``make sim`` at tt, with the core, DAC
and buffer extracted, and of the model bench at tt.

The large-signal negative resistance seen by the motional arm against the
XOUT amplitude, one curve per code run by the search (calibrated bench). A
code's steady amplitude is where its curve crosses the 50 ohm line.

.. image:: img/negres_amplitude.png

The steady XOUT amplitude against code, from the transistors (calibrated
bench) and from the core model (model bench).

.. image:: img/amplitude_code.png

The buffer's duty cycle against the XOUT amplitude (duty bench at tt).

.. image:: img/duty_amplitude.png

The whole-circuit run at tt: the motional arm starts at about 0.75 Vpp at
XOUT, START loads code 31, and the search clears bit 4 after the shortened
blanking and wait (system bench).

.. image:: img/system_tt.png

14. Open items
--------------

The items below are not met or not characterised yet, and each is listed in
signoff/pending.

- The bias, the load capacitors, the detector, the comparators and the top
  level are not drawn, and their wiring is still estimated.
- AMP_LO gives one extra pulse at a trip on the detector bench's slow ramp
  at every corner, because the lower comparator's hysteresis (about 2 mV at
  VPK) lies below the detector's 4 mV pp ripple (amp_lo_chatter).
- AMP_LO's fall on the search bench's drive ramp lies 4 to 21 % below the
  detector bench's static fall, and its rise up to 14 % above it (0.651
  against 0.572 Vpp at ss_cold). The cause is not isolated
  (amp_lo_fall_search). The model takes its trips from the static ramp, so
  its frozen code can differ from the search bench's by one.
- In the logic's testbench, a 1.8 ms envelope (a 15 ohm crystal) freezes one
  case of four one code low, and the check period raises it at 18.16 ms,
  over the 15 ms power-up time (search_slow_envelope).
- Below 50 ohm the model lies 10 to 21 % from the transistors at its frozen
  code, so the ESR range below 50 ohm is indicative only (section 10,
  model_esr_range).
- One whole CI run takes about 42 minutes on 8 cores, against the 30
  minutes aimed at (doc/cpu_time.rst, ci_time).
