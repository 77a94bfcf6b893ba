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
                                   blanking, or high on two successive
                                   samples from the 64th cycle on (FAIL
                                   rises after 8192 cycles without it, and
                                   START keeps waiting)
SEARCH     result with the bit     the bit's wait ends, or the trial ends
           under test cleared      early (below); AMP_LO high keeps the bit
                                   cleared
FROZEN     result, raised by the   reset, or a lost oscillation (to START)
           watchdog at most twice
========== ======================= ===========================================

Each trial of the search lasts its bit's wait, given below. A trial whose
envelope starts above its steady amplitude can only fall, so a trial that
began with AMP_LO high ends early, with its bit set again, once AMP_LO is low
on two successive synchronised samples from the trial's 100th cycle on,
however early the fall came. The earliest early end is therefore 101 cycles
after the trial's code is set. The starting level is AMP_LO's synchronised
level at the trial's 20th cycle, not its first: a step down in code lowers
XOUT at once through the Pierce ratio before the envelope moves, and AMP_LO
may dip below its fall and rise again (doc/notes/early-decision-code-step.md).
A trial that began low is judged only at the end of its wait, so a short
low pulse after its rise cannot end it. An early end of bit 0 freezes the
code exactly as the end of its wait does. With WAIT_SHORT high every wait
is 16 cycles, and no trial ends early.

=== =========== =====================================================
Bit Wait        Note
=== =========== =====================================================
4   800 cycles  starts at START's flag; about two envelope time
                constants of the core model at 50 ohm near code 15,
                at most 377 us (ss_cold; 262 us at tt), interpolated
                between codes 12 and 16 of the model bench run of
                section 9
3   2500 cycles
2   2100 cycles
1   1700 cycles
0   1300 cycles
=== =========== =====================================================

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
(doc/notes/hysteresis-band-freeze.md). A third period of AMP_LO low is
taken as a lost oscillation: VALID is deasserted, about 24 ms after the
amplitude flag fell, and calibration restarts from START at code 31, with
FAIL raised if the flag has not returned within a further 8.2 ms. A supply
that returns later therefore gets a fresh search and never meets a code
raised without bound. The two raises cover a drift of up to two codes after
the freeze. A larger drift, as when a fast die calibrated at -40 C and
3.63 V warms to 105 C, also deasserts VALID and reruns the search while CLK
keeps running. The power-up time is taken at the last change of
CODE while VALID is high, not at the rise of VALID.

The crystal drive during calibration comes from the model runs of section 9.
At code 31 in START the drive peaks at 13.4 to 20.9 uW, because AMP_LO is
seen near 0.6 Vpp and the search then lowers the code, and over the whole
power-up it peaks at 39.4 to 42.9 uW during the search. START ends once its
512 blanking cycles have passed and AMP_LO is high, or earlier, from its
64th cycle on, when AMP_LO is high on two successive synchronised samples;
AMP_HI plays no part in it, because a detector that restarts can flag for
about 10 us. After a long reset the crystal still rings at code 15's
amplitude, so START ends after 64 cycles and the drive peaks at 55.1 uW at
tt and 61.8 uW at ss_cold (section 10), where the full blanking at code 31
drove it to 83.5 and 102.7 uW.

6. Characteristics
------------------

The figures below come from one CI run of ``make test`` (``signoff run
signoff/nevtal.toml``) on a fresh clone of the design at commit 66a6463, one run per bench and corner
without mismatch, and the table was printed from that run's folders by
``python3 doc/tables.py build/signoff/nevtal/spec``. Each figure's bench is named in its row, and each can be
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
   * - Code after the five trials
     - 11
     - 12
     - 10
     - 9
     - 
     - calibrated
     - extracted
   * - Frozen code, after the check period
     - 11
     - 12
     - 10
     - 10
     - 
     - calibrated
     - extracted
   * - XOUT amplitude, frozen code
     - 0.697 Vpp
     - 0.649 Vpp
     - 0.596 Vpp
     - 0.719 Vpp
     - 0.5 to 0.9 Vpp
     - calibrated
     - extracted
   * - AMP_LO rise, 0.3 mV/us, code 15's waveform
     - 0.653 Vpp
     - 0.627 Vpp
     - 0.578 Vpp
     - 0.683 Vpp
     - 
     - calibrated
     - schematic
   * - AMP_LO fall, 0.3 mV/us, code 15's waveform
     - 0.641 Vpp
     - 0.613 Vpp
     - 0.566 Vpp
     - 0.673 Vpp
     - 
     - calibrated
     - schematic
   * - AMP_LO hysteresis, 0.3 mV/us
     - 1.88 %
     - 2.30 %
     - 2.17 %
     - 1.52 %
     - 0.5 to 3 %
     - calibrated
     - schematic
   * - Frozen amplitude above that fall
     - 8.7 %
     - 5.9 %
     - 5.3 %
     - 6.8 %
     - 
     - calibrated
     - extracted
   * - AMP_HI rise, 0.3 mV/us, code 15's waveform
     - 0.813 Vpp
     - 0.772 Vpp
     - 0.721 Vpp
     - 0.860 Vpp
     - 
     - calibrated
     - schematic
   * - AMP_HI fall, 0.3 mV/us, code 15's waveform
     - 0.801 Vpp
     - 0.758 Vpp
     - 0.709 Vpp
     - 0.849 Vpp
     - 
     - calibrated
     - schematic
   * - AMP_LO and AMP_HI edges, 0.3 mV/us
     - 2 and 2
     - 2 and 2
     - 2 and 2
     - 2 and 2
     - exactly 2
     - calibrated
     - schematic
   * - Crest ratio of code 15's XOUT
     - 0.9956
     - 0.9955
     - 0.9946
     - 0.9905
     - 
     - calibrated
     - extracted
   * - AMP_LO rise and fall, 6.7 mV/us
     - 0.671 Vpp and 0.599 Vpp
     - 0.647 Vpp and 0.567 Vpp
     - 0.601 Vpp and 0.515 Vpp
     - 0.697 Vpp and 0.633 Vpp
     - 
     - detector
     - schematic
   * - Detector gain
     - 0.732
     - 0.710
     - 0.745
     - 0.746
     - >= 0.7
     - detector
     - schematic
   * - Power, both rails, frozen code
     - 0.394 mW
     - 0.332 mW
     - 0.258 mW
     - 0.476 mW
     - <= 2 mW at tt
     - calibrated
     - extracted
   * - Jitter, .noise estimate
     - 0.458 ps
     - 0.515 ps
     - 0.427 ps
     - 0.411 ps
     - <= 1 ps
     - calibrated
     - extracted
   * - Jitter from the noise at XOUT alone
     - 0.336 ps
     - 0.339 ps
     - 0.286 ps
     - 0.325 ps
     - 
     - calibrated
     - extracted
   * - Crystal drive, frozen code
     - 32.3 uW
     - 32.1 uW
     - 26.5 uW
     - 29.7 uW
     - 
     - calibrated
     - extracted
   * - Crystal drive, held in reset (code 15)
     - 44.6 uW
     - 42.8 uW
     - 54.6 uW
     - 44.1 uW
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
     - 11.35 us
     - 7.19 us
     - <= 1000 us
     - startup
     - extracted
   * - Buffer input settling
     - 15.58 us
     - 15.41 us
     - 16.63 us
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
     - 24.989 MHz
     - 24.988 MHz
     - 24.988 MHz
     - 24.991 MHz
     - 24.9 to 25.1 MHz
     - system
     - extracted
   * - Envelope growth at full code
     - 4.52 %
     - 3.89 %
     - 4.28 %
     - 4.54 %
     - >= 0.1 %
     - system
     - extracted

The whole-circuit transient's 0.5 ns steps lower the frequency of the
crystal's resonance, so the clock row shows only that CLK runs near 25 MHz.
The oscillation frequency is set by the crystal at its 8 pF load (section 4).

The search bench (bench/calibrated.py) runs the logic's search on the
transistor circuit and judges each trial as the logic meets it
(nevtal/search.py). The crystal's motional arm is replaced by a 25 MHz drive
current that ramps over 12 us, and each code's steady amplitude is where its
fundamental's negative resistance falls to 50 ohm. The motional current
cannot change at a code step, so XOUT moves at once to the trial code's
sweep at the motional current on which the code before ended: that code's
steady state, or the fall, where a trial that began with AMP_LO high ended
early, and for bit 4 the drive at which AMP_LO rose on a short sweep at code
31 (START). AMP_LO's state after the step is carried from the trial before,
and the envelope then meets the rise going up or the fall going down on its
way to the code's steady amplitude. After bit 0 the check period raises a
code whose AMP_LO stays low, at most twice, and the locked rows are measured
at the final code. The trials at tt in the CI run are given below.

======== ==== ================ =========== ===== ======= =========
Stage    Code XOUT after step  Steady      Trip  AMP_LO  Outcome
======== ==== ================ =========== ===== ======= =========
bit 4    15   0.5124 Vpp       0.8200 Vpp  rise  high    kept
bit 3    7    0.7643 Vpp       0.4856 Vpp  fall  low     set again
bit 2    11   0.6645 Vpp       0.6967 Vpp        high    kept
bit 1    9    0.6840 Vpp       0.5928 Vpp  fall  low     set again
bit 0    10   0.6474 Vpp       0.6522 Vpp        low     set again
frozen   11   0.6589 Vpp       0.6967 Vpp        high    held
======== ==== ================ =========== ===== ======= =========

Code 10's steady amplitude at tt (0.6522 Vpp) lies inside AMP_LO's
hysteresis, 0.6407 to 0.6528 Vpp. Bit 0's step from code 9 left it at
0.6474 Vpp, below the rise, so AMP_LO stayed low and the bit was set again.
The step's XOUT carries an uncertainty of a few per cent from the sweeps'
ramp speed (doc/notes/search-step-coverage.md): a run whose sweeps settled
for 7 us instead of 8 us put the same step 0.2 mV above the rise and froze
10 at 0.653 Vpp, which also lies in the window. The frozen code at each
corner is given below beside the code that the logic froze on the core
model (section 9). The two are independent runs, and neither was fitted to
the other.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 12 8 52

   * - Corner
     - After the trials
     - Final
     - Amplitude
     - Model
     - Reason for a difference
   * - tt
     - 11
     - 11
     - 0.697 Vpp
     - 12
     - The model's amplitude runs 3.5 % below the transistors' at code 12,
       and its trips, fitted at 3 mV/us, lie wider (0.658 and 0.618 Vpp
       against 0.653 and 0.641 Vpp). Its code 11 settles at about 0.646 Vpp,
       below its rise, where the transistors' code 11 settles at 0.697 Vpp,
       above theirs.
   * - ss_hot
     - 12
     - 12
     - 0.649 Vpp
     - 12
     -
   * - ss_cold
     - 10
     - 10
     - 0.596 Vpp
     - 11
     - The model's code 10 settles at 0.557 Vpp, inside its band (rise
       0.589 Vpp), where the transistors' code 10 settles at 0.596 Vpp,
       above their rise of 0.578 Vpp.
   * - ff_cold
     - 9
     - 10
     - 0.719 Vpp
     - 11
     - The model's code 10 settles at 0.671 Vpp, below its rise of
       0.693 Vpp, where the transistors' settles at 0.719 Vpp, above their
       rise of 0.683 Vpp.

At ff_cold the search kept 9 on the way down (its steady 0.6780 Vpp lies
inside the band, 0.6731 to 0.6833 Vpp), bit 0 tried 8 and failed, and back at
9 the envelope came up from below and could not raise AMP_LO, so the check
period raised the code to 10, as the logic does.

AMP_LO's and AMP_HI's trips at the search's rate come from the search
bench's own slow windows: the bias, detector and comparator cells, wired as
in the top level, with XOUT driven by code 15's own waveform (its mean and
first five harmonics, crest ratio 0.9905 to 0.9956). The envelope is held at
three levels (five with AMP_HI's) to find where the hold node's settled mean
meets each threshold, and then crosses each trip at 0.3 mV/us at XOUT after
a rest of 20 us, rise first and fall last (doc/notes/search-trip-windows.md).
These windows carry the rows amp_lo_hysteresis, amp_lo_edges and
amp_hi_edges, which the detector bench carried with a sine until now. Against
the sine's 0.3 mV/us trips at tt (0.645 and 0.633 Vpp), code 15's waveform
gives 1.2 % higher trips, and at ss_cold (0.569 and 0.556 Vpp) 1.6 and
1.7 % higher. The detector bench keeps its 6.7 mV/us ramp, on which the
ripple filters make the trips come late, and its gain. The search's
windows at a mismatch sample draw their own mismatch from the sample's seed
(doc/notes/search-trip-windows.md).

7. Mismatch
-----------

Mismatch runs at tt in CI, with fixed seeds, as the specification's mismatch
rows ask. Over its 8 samples of the search (``signoff sim signoff/nevtal.toml
calibrated --corner tt``, in the CI run of section 6), each judged with its
own trips at the search's rate, the frozen code was 11 in four samples and 10
in four, with no raise of the check period, and the XOUT amplitude 0.651 to
0.703 Vpp; power 0.376 to 0.401 mW, jitter 0.450 to 0.459 ps, crystal drive
28.4 to 32.8 uW at the frozen code and 44.1 to 45.9 uW in reset. AMP_LO rose
at 0.644 to 0.668 Vpp and fell at 0.632 to 0.656 Vpp on the detector cells,
and the frozen amplitude lay 1.9 to 8.6 % above the fall. Over 10 samples of
the buffer at 0.5 Vpp (``signoff sim signoff/nevtal.toml duty --corner
tt``), the duty cycle was 50.67 to 51.14 %.

The same fixed seeds were run at the extreme corners by ``make
mismatch-corners JOBS=6`` (8 samples of the search and 10 of the buffer at
0.5 Vpp at ss_cold and ff_cold), on the sources before the search judged its
trials at the search's rate; the table below is that earlier run, and the
target has not been run again since. Every row was met. The spread over the samples is given below. AMP_HI rose
on the search's up ramps in 5 of the 8 samples at ff_cold; the range is
over those.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - ff_cold
     - Limit
   * - Frozen code
     - 12 to 13
     - 11 to 12
     -
   * - XOUT amplitude, frozen code
     - 0.702 to 0.783 Vpp
     - 0.754 to 0.779 Vpp
     - 0.5 to 0.9 Vpp
   * - Jitter, .noise estimate
     - 0.437 to 0.446 ps
     - 0.418 to 0.423 ps
     - <= 1 ps
   * - Power, both rails
     - 0.296 to 0.324 mW
     - 0.493 to 0.521 mW
     -
   * - Crystal drive, held in reset
     - 53.2 to 55.7 uW
     - 43.8 to 45.4 uW
     - <= 100 uW
   * - AMP_HI trip at XOUT
     - 0.879 to 0.892 Vpp
     - 0.872 to 0.875 Vpp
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
the CI run of section 6, at each corner's frozen code).

============================== ========= ========= ========= =========
Jitter, .noise estimate         tt        ss_hot    ss_cold   ff_cold
============================== ========= ========= ========= =========
Whole estimate                 0.458 ps  0.515 ps  0.427 ps  0.411 ps
Noise at XOUT alone            0.336 ps  0.339 ps  0.286 ps  0.325 ps
Buffer's share (rss remainder) 0.311 ps  0.387 ps  0.316 ps  0.252 ps
============================== ========= ========= ========= =========

The spectra at tt are shown below (the calibrated bench's noise.dat_xout and
noise.dat, drawn by doc/plots.py before the search froze code 11 at tt, and
not drawn again). The shaded bands are the two integration
bands.

.. image:: img/noise_spectrum.png

9. Power-up on the core model
-----------------------------

The core model (model/xo_core_model.va, compiled by OpenVAF with ``make
model``) is a saturating transconductance set by the code, continuous in
time. With vin and vout the swings of XIN and XOUT about vmid, the current
sunk at XOUT is

.. code-block:: text

   i = isat tanh(gm vin / isat) tanh((head + vout) / knee) - <i>
       + gout (V(XOUT) - vmid) + (V(XOUT) - V(XIN)) / rfb
       + capacitances cin, cout and cfb

   gm(code)   = gm_zero + gm_step code + gm_curve code^2
   isat(code) = isat_step code + isat_curve code^2
   head(code) = head_zero + head_step code
   gout(code) = gout_zero + gout_step code
   cin(code)  = cin_zero + cin_step code + cin_curve code^2

The first tanh is the bias current's limit. The second is the NMOS leaving
saturation: XOUT sits about 0.6 V above VSS, and from code 11 up its trough
reaches VSS near the steady amplitude, where the fundamental current falls
with amplitude instead of levelling off. <i> is the law's own average over
2 us, taken back because the stack's current source holds the average
current, so the pins keep their DC level. The code is read from the logic's
five code pins through a 1 us lag.

A second module (model/amp_window_model.va) turns XOUT into AMP_LO and
AMP_HI as the detector does. The envelope is taken from the mean square of
XOUT's swing (two poles of 0.1 us), and a peak follower holds it: it charges
with a time constant tattack while the envelope is above the held level and
droops at a constant rate, so a rising envelope is seen at once and a
falling one late. The held level feeds the comparators through a first-order
filter (tfilter), and each flag rises and falls at fitted levels. Because the
held level rests below the envelope by droop times tattack, the fitted trips
are referred to it. The mean square averages a 50 MHz product, and uneven
time steps bias it by up to 2.6 % (a sine alone at 1 ns steps); the power-up
run holds its steps at 2 ns, where they stay even.

The model bench (bench/model.py, the model bench of signoff/nevtal.toml)
fits every parameter at the corner it is given, from block simulations of
the same netlists that signoff simulates. The fit codes are 4, 16 and 31,
none of which is a code that the search freezes at 50 ohm:

- gm from the core's two-port at 25 MHz, and gout, rfb and the capacitances
  from the IP's two-port less the load capacitors' own, at each fit code;
- isat at each fit code, and head and knee shared by every code, by least
  squares on the core's fundamental current against XIN amplitude. The core
  alone (bias, DAC, core and loads, with the calibrated bench's pads, C0 and
  drive) is swept, and the windows up to 1.15 times the XIN amplitude of the
  50 ohm crossing are used. The rms current error of the law, and of a tanh
  alone fitted the same way, is printed at each fit code;
- AMP_LO's and AMP_HI's rise and fall on the detector and comparators alone,
  with XOUT driven by a sine through 10 kohm and 15.5 pF: a quick rising
  survey finds where the hold node's mean meets each threshold, and a
  3 mV/us triangle of the drive from 9.5 % below that level to 2 % above it
  spans each flag's rise and fall. At that rate the comparators' lag
  behind their ripple filters puts the rises 1.8 to 3.4 % above, and the
  falls 1.2 to 2.5 % below, the detector bench's 0.3 mV/us trips (compared
  after the table of figures below), so the model's hysteresis is wider
  than the circuit's;
- the follower's attack, droop and filter from the detector's response to an
  XOUT step from 0.8 of AMP_LO's fall to 1.2 of its rise and back: tattack
  so that the held level reaches 63 % of the step when VPK does, the droop
  from VPK's slope on the way down over the detector's gain, and tfilter so
  that AMP_LO falls as late after the step down as on the transistors.

It then runs power-up in ngspice: the model, the load capacitors (the kit's
cap_cmim netlist), the pads, the crystal of section 4 at 50 ohm with its
motional arm started at the thermal amplitude (kT per mode), and nevtal_cal
through d_cosim (built by Verilator, ``make model``), with full waits. The
run ends once VALID and AMP_LO have both been high for three of the
crystal's time constants 2 L1 / ESR (1.6 ms at 50 ohm), by which the steady
amplitude lay within 0.13 % of its value after 2.7 ms at every corner
(doc/cpu_time.rst), or at 16 ms if VALID has not risen by then; frozen_ms is then the run's length and
is printed as a lower bound, and no agreement can be measured. Last, the
transistor circuit runs at the frozen code with the calibrated bench's
method, in a sweep of its own, and the two steady amplitudes are compared
as twice XOUT's fundamental: the transistors' XOUT clips near VSS, so its
peak-to-peak lies about 3 % above that. CAL_CLK is a squared sine, since the
breakpoints of a pulse source damped the crystal
(doc/notes/clock-breakpoint-damping.md). The power-up run takes steps of at
most 2 ns. ngspice lowers its truncation-error tolerance trtol from 7 to 1
while XSPICE devices (the bridges and d_cosim) are present, and that is what
holds the steps near 2 ns. With trtol back at 7, steps of at most 2, 3 and
4 ns took 0.77 to 0.85, 0.54 to 0.65 and 0.44 to 0.50 of the time at the
four corners, but moved the peak drive by up to 3.0, 5.1 and 7.2 %, so the
run keeps ngspice's default and 2 ns (doc/cpu_time.rst).

The model bench's figures at each corner are given below, from the run
named after the table. The fits and the transistor amplitude come
from the bench's own simulations of the extracted core, DAC and buffer (the
trips from the detector and comparators, which are schematics), and the
power-up figures from the model.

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
   * - gm at code 31 (core two-port)
     - 6.10 mS
     - 4.95 mS
     - 6.90 mS
     - 7.36 mS
     - 
     - extracted
   * - isat at code 4
     - 75 uA
     - 78 uA
     - 73 uA
     - 77 uA
     - 
     - extracted
   * - isat at code 16
     - 280 uA
     - 273 uA
     - 276 uA
     - 290 uA
     - 
     - extracted
   * - isat at code 31
     - 516 uA
     - 500 uA
     - 509 uA
     - 536 uA
     - 
     - extracted
   * - head at code 0
     - 0.362 V
     - 0.354 V
     - 0.439 V
     - 0.355 V
     - 
     - extracted
   * - knee
     - 0.100 V
     - 0.108 V
     - 0.101 V
     - 0.091 V
     - 
     - extracted
   * - Current error at code 4, law
     - 0.88 %
     - 0.95 %
     - 0.93 %
     - 1.15 %
     - 
     - extracted
   * - Current error at code 16, law
     - 1.49 %
     - 1.30 %
     - 1.83 %
     - 1.57 %
     - 
     - extracted
   * - Current error at code 31, law
     - 0.94 %
     - 0.96 %
     - 1.22 %
     - 0.94 %
     - 
     - extracted
   * - Current error at code 16, tanh alone
     - 12.74 %
     - 10.43 %
     - 6.88 %
     - 16.39 %
     - 
     - extracted
   * - Current error at code 31, tanh alone
     - 20.38 %
     - 18.71 %
     - 16.86 %
     - 22.07 %
     - 
     - extracted
   * - AMP_LO rise, 3 mV/us triangle
     - 0.658 Vpp
     - 0.635 Vpp
     - 0.589 Vpp
     - 0.693 Vpp
     - 
     - schematic
   * - AMP_LO fall, 3 mV/us triangle
     - 0.618 Vpp
     - 0.589 Vpp
     - 0.542 Vpp
     - 0.656 Vpp
     - 
     - schematic
   * - AMP_HI rise, 3 mV/us triangle
     - 0.823 Vpp
     - 0.780 Vpp
     - 0.729 Vpp
     - 0.865 Vpp
     - 
     - schematic
   * - AMP_HI fall, 3 mV/us triangle
     - 0.781 Vpp
     - 0.731 Vpp
     - 0.683 Vpp
     - 0.828 Vpp
     - 
     - schematic
   * - Follower attack (tattack)
     - 162 ns
     - 365 ns
     - 86 ns
     - 46 ns
     - 
     - schematic
   * - Follower droop at XOUT peak
     - 30.0 V/ms
     - 25.5 V/ms
     - 32.6 V/ms
     - 32.4 V/ms
     - 
     - schematic
   * - Comparator filter (tfilter)
     - 1.53 us
     - 1.28 us
     - 2.71 us
     - 1.57 us
     - 
     - schematic
   * - Power-up to the frozen code
     - 7.28 ms
     - 7.62 ms
     - 6.14 ms
     - 5.63 ms
     - <= 15 ms, <= 10 ms
     - model
   * - Frozen code
     - 12
     - 12
     - 11
     - 11
     - 
     - model
   * - Steady XOUT, model
     - 0.691 Vpp
     - 0.616 Vpp
     - 0.605 Vpp
     - 0.713 Vpp
     - 
     - model
   * - Steady XOUT, transistors (2 x fundamental)
     - 0.716 Vpp
     - 0.628 Vpp
     - 0.627 Vpp
     - 0.739 Vpp
     - 
     - extracted
   * - Model against transistors
     - 3.53 %
     - 1.92 %
     - 3.47 %
     - 3.54 %
     - <= 10 %
     - both
   * - Peak crystal drive
     - 42.3 uW
     - 39.4 uW
     - 42.9 uW
     - 42.3 uW
     - 
     - model
   * - Peak crystal drive at code 31
     - 16.8 uW
     - 20.9 uW
     - 15.1 uW
     - 13.4 uW
     - 
     - model

The figures are those of the CI run of section 6; ``signoff sim
signoff/nevtal.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4`` on the
same sources printed the same.

The model's trips are compared below with the detector bench's 0.3 mV/us
windows (``signoff sim signoff/nevtal.toml detector --corner
tt,ss_hot,ss_cold,ff_cold``), as model / detector bench in Vpp at XOUT. The
detector bench drives XOUT the same way, so the difference is the
comparators' lag at ten times the rate. The window model therefore lets
AMP_LO rise about 2 to 3 % late and fall about 2 % early. At tt its trial
of code 11 ran its full wait with AMP_LO low and it froze 12, while on the
transistors code 11 settles at 0.696 Vpp (calibrated bench), above both
rises; the model's amplitude lies 1.9 to 3.5 % below the transistors' as
well.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Model trip against the detector bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - AMP_LO rise
     - 0.658 / 0.645 (+2.0 %)
     - 0.635 / 0.619 (+2.7 %)
     - 0.589 / 0.570 (+3.4 %)
     - 0.693 / 0.675 (+2.6 %)
   * - AMP_LO fall
     - 0.618 / 0.633 (-2.4 %)
     - 0.589 / 0.604 (-2.5 %)
     - 0.542 / 0.556 (-2.5 %)
     - 0.656 / 0.664 (-1.2 %)
   * - AMP_HI rise
     - 0.823 / 0.805 (+2.2 %)
     - 0.780 / 0.764 (+2.1 %)
     - 0.729 / 0.711 (+2.6 %)
     - 0.865 / 0.850 (+1.8 %)
   * - AMP_HI fall
     - 0.781 / 0.793 (-1.5 %)
     - 0.731 / 0.750 (-2.5 %)
     - 0.683 / 0.697 (-2.0 %)
     - 0.828 / 0.839 (-1.4 %)

The model lay 1.92 to 3.54 % from its own transistor runs at the frozen code.
The tanh alone leaves 7 to 22 % rms current error at codes 16 and 31, and
the law with the NMOS term at most 1.9 % (doc/notes/model-fit-point.md).
Each bit's decision at tt is listed below: trials that began with AMP_LO
high and fell ended early, and the others ran their full waits.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 40

   * - Bit
     - Code tried
     - Cycles
     - End
     - Decision
   * - 4
     - 15
     - 800
     - full wait
     - kept
   * - 3
     - 7
     - 233
     - ended early
     - bit set again
   * - 2
     - 11
     - 2100
     - full wait
     - bit set again
   * - 1
     - 13
     - 1700
     - full wait
     - kept
   * - 0
     - 12
     - 1300
     - full wait
     - kept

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
run took 6,661 s of CPU time on one core. It ran before the comparators'
ripple filters, which delay AMP_LO by a few microseconds against a 1 ms
start, and it was not repeated after them.

10. ESR range and reset held
----------------------------

A crystal of lower ESR needs less current, so its search ends at a lower
code, where the steps are coarser, and its envelope settles more slowly. The
model runs at 15 and 25 ohm at tt and ss_cold (``make model-records``,
bench/records.toml) are given below beside the 50 ohm runs of section 9.
Each run fits the model at its own ESR (the fit windows reach past that
ESR's crossing) and compares it with a transistor run of its own at its
frozen code, as twice XOUT's fundamental. Code 4, where the 15 ohm runs
froze, is also a fit code; the bench prints that, and the comparison is
still a sweep of its own.

======= ======= ========= ====== =========== =========== ======= ===========
ESR     Corner  frozen_ms Code   Model       Transistors Error   Peak drive
======= ======= ========= ====== =========== =========== ======= ===========
15 ohm  tt      8.54      4      0.666 Vpp   0.664 Vpp   0.3 %   23.6 uW
15 ohm  ss_cold 10.06     4      0.711 Vpp   0.724 Vpp   1.9 %   30.8 uW
25 ohm  tt      7.58      7      0.706 Vpp   0.720 Vpp   1.9 %   33.3 uW
25 ohm  ss_cold 7.89      6      0.621 Vpp   0.678 Vpp   8.5 %   39.8 uW
50 ohm  tt      7.27      12     0.691 Vpp   0.715 Vpp   3.4 %   42.3 uW
======= ======= ========= ====== =========== =========== ======= ===========

The runs below 50 ohm are ``make model-records JOBS=2`` on the sources with
START's early end; the 50 ohm run at tt is ``signoff sim
signoff/nevtal.toml model --corner tt`` on the same logic (its corners are
in section 9). Every run froze within 10.1 ms, and every steady amplitude
lies in the 0.5 to 0.9 Vpp window on both the model and the transistors.
The model lies within the 10 % of the agreement row at every ESR. A run of
the same records with the search's sweeps settling for 7 us instead of 8 us
moved the 25 ohm transistor crossing at ss_cold by 1.3 % and the error to
9.7 %, which is why the sweeps keep 8 us (doc/cpu_time.rst). The model lay
10 to 21 % below the transistors at codes 6 to 8 here before the law gained
its NMOS term (doc/notes/model-fit-point.md).

With RST_N held for 8 ms (model_reset_held of bench/records.toml), the
amplitude settles at code 15 and the crystal drive is 44.3 uW at tt and
50.1 uW at ss_cold on the model, against the 100 uW limit. After the
release, START now ends on AMP_LO high on two successive samples once it has
run 64 cycles, instead of running its 512 blanking cycles at code 31 from
that settled amplitude. The drive then peaks at 55.1 uW at tt and 61.8 uW at
ss_cold (row reset_held_drive, met at both), against 83.5 and 102.7 uW
with the full blanking, and the code froze at 12 and 11, 6.22 and 5.14 ms
after the release.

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
constant are the core model's at tt (section 9: 0.498, 0.815, 0.985 and
1.099 Vpp at codes 8, 16, 24 and 31, and 329 us near equilibrium, from
``signoff sim signoff/nevtal.toml model --corner tt``). It ends with
failures = 0 and unknown_outputs = 0 (reset test). Its cases cover the
search order and waits, the early decisions (a fall at cycle 50 of a trial
that began high ends it at cycle 101, a fall at cycle 300 at cycle 304, and a
three-cycle low pulse after a rise, a one-cycle glitch and a dip at the code
step each leave the full wait), the blanking, START's early end after a
long reset with AMP_LO high (64 cycles exactly) and its absence on AMP_HI
pulses, on AMP_LO pulses before the 64th cycle and on a single AMP_LO
sample after it, VDDA late after VDDD, an
asynchronous reset, the watchdog's raises with VALID held (a drift of 0.92
after the freeze ends one code up, of 0.88 two codes up), a lost oscillation
(VALID falls 24.00 ms after the flag, START at code 31, FAIL 8.19 ms later),
AMP_LO returning 50 ms later (a fresh search), and a code inside a 2 %
hysteresis band (raised by the check period, frozen at 7.33 ms). With the
50 ohm envelope every search froze within 5.2 to 8.1 ms (START now ends as
soon as AMP_LO has held two samples past its 64th cycle, 0.25 to 0.5 ms
earlier than after the full blanking). With a 1.8 ms
envelope (a 15 ohm crystal) two cases of four (targets 10 and 20) search one
code low; the check period raises each with VALID held, frozen at 8.89 and
11.91 ms, within the 15 ms power-up time, and both stay listed misses of the
testbench because the searched code is not the lowest one above the
threshold.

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
Worst slack, slow corner           0.358 ns      >= 0
Worst slack, fast corner           0.115 ns      >= 0
Standard cells (fill excluded)     358
Die area, with the power ring      20,428 um2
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
and buffer extracted, and of the model bench at tt. They were drawn before
the search bench judged its trials at the search's rate and before START's
early end, and have not been drawn again since: the negative resistance and
amplitude curves show the codes and trip of that earlier search (frozen
code 13), where the search now freezes the code given in section 6.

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

The items below are not met or not characterised yet. Each but the first,
which the specification does not ask for, is listed in signoff/pending.

- The bias, the load capacitors, the detector, the comparators and the top
  level are not drawn, and their wiring is still estimated.
- In the logic's testbench, a 1.8 ms envelope (a low-ESR crystal) searches
  two cases of four one code low, and the check period raises each, frozen
  at 8.89 and 11.91 ms (search_slow_envelope).
- A whole CI run on commit eea0249 took 37.4 minutes and 220 CPU minutes
  on 8 cores, against the 30 minutes and 200 CPU minutes aimed at
  (doc/cpu_time.rst, ci_time).
- The programmable load-capacitor bank that the specification names as
  later work is not built (cload_bank).
