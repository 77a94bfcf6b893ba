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
squares XOUT into a 1.2 V clock.

The core, the DAC and the buffer are drawn (section 7). Every run that
contains them simulated them as extracted from their layouts, and the bias,
the load capacitors, the detector, the comparators and the top level's nets
as schematics with estimated wire loads. Figures from earlier runs on the
schematic alone are marked so.
The Verilog-A model is not built yet, so the power-up time is not
characterised.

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
power-up time hold has not been characterised yet (model runs at 15, 25 and
50 ohm, listed as open).

5. Calibration
--------------

The calibration sequence is listed below. CAL_CLK runs at 1 MHz. WAIT_SHORT
sets the blanking, every wait, the timeout and the watchdog to 16 cycles.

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
FROZEN     result                  reset; VALID is high, and AMP_LO low for
                                   8000 cycles drops VALID and raises CODE by
                                   one
========== ======================= ===========================================

RESET holds code 15 rather than 31, so a crystal held in reset is driven well
below its 100 uW (section 6).

Crystal drive during calibration: from the first decision of the search on,
the code is 15 or lower, and the steady drive at code 15 is at most 53.4 uW
(ss_cold; section 6, calibrated bench, extracted core, DAC and buffer). Before that, START runs
code 31 from the release of reset until AMP_LO is seen after the 512-cycle
blanking, and the amplitude left at its end decays towards the search's
codes with the crystal's envelope time constant (0.54 ms at 50 ohm). The peak
drive in START and its duration are not characterised yet: they come from
the model bench, which is not built.

AMP_LO and AMP_HI pass through two-flop
synchronisers. The comparator outputs are held low while VDDA is absent, so
VDDD may rise first.

The watchdog in FROZEN catches a code frozen below the window. That happens
with a low-ESR crystal, whose envelope is still falling when a bit is
decided. In the logic's own testbench with a 1.8 ms envelope time constant,
the search froze one code low in two of four cases and the watchdog raised
the code, with VALID high again after 20.3 ms and 21.5 ms. These two cases
are over the 15 ms power-up time and are listed as open.

6. Characteristics
------------------

The figures below come from one CI run of ``make test`` (``signoff run
signoff/nevtal.toml``) on the committed design, one run per bench and corner
without mismatch. The core, the DAC and the buffer were simulated as
extracted from their layouts, the other blocks as schematics; signoff labels
such rows "met on the schematic", because part of the circuit is still a
schematic. The system runs end after the first decision of the search, with
WAIT_SHORT high. The crystal drive is the motional current's power in 50 ohm
at the steady amplitude.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 14 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench
   * - Negative resistance, full code
     - 396 ohm
     - 306 ohm
     - 397 ohm
     - 479 ohm
     - >= 250 ohm
     - negres
   * - Frozen code
     - 11
     - 13
     - 11
     - 10
     -
     - calibrated
   * - XOUT amplitude, frozen code
     - 0.697 Vpp
     - 0.689 Vpp
     - 0.663 Vpp
     - 0.717 Vpp
     - 0.5 to 0.9 Vpp
     - calibrated
   * - XOUT amplitude, code below
     - 0.652 Vpp
     - 0.649 Vpp
     - 0.605 Vpp
     - 0.679 Vpp
     -
     - calibrated
   * - XOUT amplitude, code above
     - 0.735 Vpp
     - 0.726 Vpp
     - 0.733 Vpp
     - 0.751 Vpp
     -
     - calibrated
   * - AMP_LO rise at XOUT, frozen code's sweep
     - 0.701 Vpp
     - 0.673 Vpp
     - 0.651 Vpp
     - 0.715 Vpp
     -
     - calibrated
   * - AMP_LO fall at XOUT, frozen code's down ramp
     - 0.583 Vpp
     - 0.490 Vpp
     - 0.445 Vpp
     - 0.643 Vpp
     -
     - calibrated
   * - AMP_HI trip at XOUT
     - 0.828 Vpp
     - 0.810 Vpp
     - 0.805 Vpp
     - 0.861 Vpp
     -
     - calibrated
   * - AMP_LO rise, slow ramp, sine
     - 0.647 Vpp
     - 0.620 Vpp
     - 0.572 Vpp
     - 0.678 Vpp
     -
     - detector
   * - AMP_LO fall, slow ramp, sine
     - 0.635 Vpp
     - 0.607 Vpp
     - 0.562 Vpp
     - 0.669 Vpp
     -
     - detector
   * - AMP_LO hysteresis, slow ramp
     - 1.82 %
     - 2.14 %
     - 1.83 %
     - 1.30 %
     - 0.5 to 3 %
     - detector
   * - AMP_HI rise, fast ramp, sine
     - 0.816 Vpp
     - 0.777 Vpp
     - 0.722 Vpp
     - 0.861 Vpp
     -
     - detector
   * - Detector gain
     - 0.740
     - 0.715
     - 0.734
     - 0.754
     - >= 0.7
     - detector
   * - Power, both rails, frozen code
     - 0.402 mW
     - 0.354 mW
     - 0.282 mW
     - 0.476 mW
     - <= 2 mW at tt
     - calibrated
   * - Jitter, .noise estimate
     - 0.458 ps
     - 0.521 ps
     - 0.433 ps
     - 0.411 ps
     - <= 1 ps
     - calibrated
   * - Jitter from the noise at XOUT alone
     - 0.336 ps
     - 0.349 ps
     - 0.295 ps
     - 0.325 ps
     -
     - calibrated
   * - Crystal drive, frozen code
     - 32.3 uW
     - 36.1 uW
     - 32.5 uW
     - 29.7 uW
     - <= 100 uW
     - calibrated
   * - Crystal drive, held in reset (code 15)
     - 45.0 uW
     - 42.9 uW
     - 53.4 uW
     - 44.2 uW
     - <= 100 uW
     - calibrated
   * - Duty cycle, XOUT 0.5 Vpp
     - 50.95 %
     - 50.94 %
     - 50.95 %
     - 51.15 %
     - 45 to 55 %
     - duty
   * - Duty cycle, XOUT 0.9 Vpp
     - 50.25 %
     - 50.45 %
     - 50.63 %
     - 50.17 %
     - 45 to 55 %
     - duty
   * - Buffer loop phase margin
     - 106.9 deg
     - 107.2 deg
     - 104.3 deg
     - 106.4 deg
     - >= 60 deg
     - bufloop
   * - Core bias settling
     - 8.24 us
     - 9.00 us
     - 11.33 us
     - 7.19 us
     - <= 1000 us
     - startup
   * - Buffer input settling
     - 15.58 us
     - 15.39 us
     - 16.52 us
     - 14.99 us
     - <= 20 us
     - startup
   * - DAC smallest step at a major carry
     - 0.982 LSB
     - 0.986 LSB
     - 0.993 LSB
     - 0.977 LSB
     - >= 0.5 LSB
     - negres
   * - Code steps, whole circuit
     - 2
     - 2
     - 2
     - 2
     - >= 1
     - system
   * - Clock, whole circuit
     - 24.990 MHz
     - 24.990 MHz
     - 24.990 MHz
     - 24.991 MHz
     - 24.9 to 25.1 MHz
     - system
   * - Envelope growth at full code
     - 4.38 %
     - 3.75 %
     - 4.13 %
     - 4.41 %
     - >= 0.1 %
     - system

The jitter is an estimate from .noise, not a transient figure. The bench holds
the core at the frozen code's bias with the motional arm removed and C0 kept,
integrates the noise at the buffer's first stage over 25 MHz plus and minus
12 kHz to 20 MHz, counts half of it as phase and divides by the slope of a
0.5 Vpp sine carried to that node. The second jitter figure counts only the
noise that reaches XOUT, so the difference is the buffer's own share.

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

7. Layout
---------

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

8. Curves
---------

The whole-circuit run at tt is shown below. The motional arm starts at about
0.75 Vpp at XOUT, AMP_LO is already high, START loads code 31, the search
clears bit 4 after the shortened blanking and wait, and AMP_LO high keeps it
cleared (the system run at tt of the CI run of section 6, with the core, DAC
and buffer extracted).

.. image:: img/system_tt.png

The large-signal negative resistance seen by the motional arm at each trial
code of the search at tt is shown below. The steady amplitude of a code is
where its curve crosses the 50 ohm line (the calibrated run at tt of the
same CI run).

.. image:: img/search_tt.png

Both plots are made by doc/plots.py (``make plots`` draws them from the run
folders of ``make sim``; it needs matplotlib).

9. Open items
-------------

The items below are not characterised yet, and each is listed in
signoff/pending.

- Layouts of the bias, the load capacitors, the detector, the comparators
  and the top level, whose wiring is still estimated.
- Power-up time and the model's agreement with the transistors: the
  Verilog-A model is not built.
- The calibration logic through the kit's OpenROAD flow.
- The ESR range, reset held until the amplitude settles, and a full start-up
  from noise.
- AMP_LO's extra pulse at a slow-ramp trip, and its fall on the search
  bench's drive ramp (section 6).
