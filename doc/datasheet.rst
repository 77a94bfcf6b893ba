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
60 pF, so both transconductances act on XOUT at 25 MHz and the input-referred
noise power of the pair is half that of either device.

A 5-bit binary-weighted DAC sets the core current in steps of 5 uA (1.25 uA
units mirrored by 4). A peak detector and a two-threshold window comparator
report the amplitude at XOUT as AMP_LO and AMP_HI. The calibration logic
starts at full code, waits for AMP_LO, searches for the lowest code that keeps
AMP_LO high and freezes it. A self-biased, AC-coupled sg13_lv inverter chain
squares XOUT into a 1.2 V clock.

Every figure in this datasheet comes from the schematic with estimated wire
loads. No block is drawn yet, so no figure is from an extracted layout, and
the specification's extracted rows (negative resistance and duty cycle) are
open. The Verilog-A model is not built yet, so the power-up time is not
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
the code is 15 or lower, and the steady drive at code 15 is at most 53.5 uW
(ss_cold; section 6, calibrated bench, schematic). Before that, START runs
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

The figures below were produced by ``signoff sim signoff/nevtal.toml BENCH
--corner CORNER`` on the schematic, one run per bench and corner, without
mismatch (the calibrated and duty benches with ``--samples 0``). The system
runs end after the first decision of the search, with WAIT_SHORT high. The
crystal drive is the motional current's power in 50 ohm at the steady
amplitude.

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
     - 392 ohm
     - 302 ohm
     - 396 ohm
     - 477 ohm
     - >= 250 ohm
     - negres
   * - Frozen code
     - 12
     - 13
     - 12
     - 11
     -
     - calibrated
   * - XOUT amplitude, frozen code
     - 0.729 Vpp
     - 0.680 Vpp
     - 0.709 Vpp
     - 0.745 Vpp
     - 0.5 to 0.9 Vpp
     - calibrated
   * - XOUT amplitude, code below
     - 0.690 Vpp
     - 0.643 Vpp
     - 0.649 Vpp
     - 0.713 Vpp
     -
     - calibrated
   * - XOUT amplitude, code above
     - 0.761 Vpp
     - 0.717 Vpp
     - 0.762 Vpp
     - 0.772 Vpp
     -
     - calibrated
   * - AMP_LO trip at XOUT
     - 0.703 Vpp
     - 0.699 Vpp
     - 0.669 Vpp
     - 0.724 Vpp
     -
     - calibrated
   * - AMP_HI trip at XOUT
     - 0.831 Vpp
     - 0.807 Vpp
     - 0.790 Vpp
     - 0.857 Vpp
     -
     - calibrated
   * - Power, both rails, frozen code
     - 0.433 mW
     - 0.366 mW
     - 0.305 mW
     - 0.513 mW
     - <= 2 mW at tt
     - calibrated
   * - Jitter, .noise estimate
     - 0.699 ps
     - 0.726 ps
     - 0.544 ps
     - 0.669 ps
     - <= 1 ps
     - calibrated
   * - Crystal drive, frozen code
     - 35.3 uW
     - 35.6 uW
     - 37.9 uW
     - 32.4 uW
     - <= 100 uW
     - calibrated
   * - Crystal drive, held in reset (code 15)
     - 44.8 uW
     - 42.5 uW
     - 53.5 uW
     - 44.1 uW
     - <= 100 uW
     - calibrated
   * - Duty cycle, XOUT 0.5 Vpp
     - 51.40 %
     - 50.65 %
     - 50.35 %
     - 52.63 %
     - 45 to 55 %
     - duty
   * - Duty cycle, XOUT 0.9 Vpp
     - 50.02 %
     - 49.85 %
     - 49.93 %
     - 50.53 %
     - 45 to 55 %
     - duty
   * - Buffer loop phase margin
     - 119.1 deg
     - 118.0 deg
     - 116.4 deg
     - 120.3 deg
     - >= 60 deg
     - bufloop
   * - Core bias settling
     - 8.38 us
     - 9.16 us
     - 11.43 us
     - 7.31 us
     - <= 1000 us
     - startup
   * - Buffer input settling
     - 9.12 us
     - 9.36 us
     - 10.87 us
     - 8.93 us
     - <= 20 us
     - startup
   * - DAC smallest step at a major carry
     - 0.970 LSB
     - 0.970 LSB
     - 0.971 LSB
     - 0.968 LSB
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
     - 24.991 MHz
     - 24.991 MHz
     - 24.991 MHz
     - 24.992 MHz
     - 24.9 to 25.1 MHz
     - system
   * - Envelope growth at full code
     - 4.34 %
     - 3.71 %
     - 4.09 %
     - 4.38 %
     - >= 0.1 %
     - system

The jitter is an estimate from .noise, not a transient figure. The bench holds
the core at the frozen code's bias with the motional arm removed and C0 kept,
integrates the noise at the buffer's first stage over 25 MHz plus and minus
12 kHz to 20 MHz, counts half of it as phase and divides by the slope of a
0.5 Vpp sine carried to that node.

Mismatch was run at tt only, with fixed seeds, as the specification's
mismatch rows ask. Over 8 samples of the search (``signoff sim
signoff/nevtal.toml calibrated --corner tt``, schematic), the frozen code was
11 or 12 and the XOUT amplitude 0.691 to 0.733 Vpp; power 0.412 to 0.437 mW,
jitter 0.692 to 0.700 ps, crystal drive 32.2 to 35.9 uW at the frozen code
and 44.7 to 45.6 uW in reset, AMP_LO trip 0.679 to 0.704 Vpp and AMP_HI trip
0.818 to 0.842 Vpp at XOUT. Over 10 samples of the buffer at 0.5 Vpp
(``signoff sim signoff/nevtal.toml duty --corner tt``, schematic), the duty
cycle was 51.17 to 51.83 %. The search with mismatch at ss_cold and ff_cold
has not been run.

7. Curves
---------

The whole-circuit run at tt is shown below. The motional arm starts at about
0.75 Vpp at XOUT, AMP_LO is already high, START loads code 31, the search
clears bit 4 after the shortened blanking and wait, and AMP_LO high keeps it
cleared (run ``signoff sim signoff/nevtal.toml system --corner tt``,
schematic).

.. image:: img/system_tt.png

The large-signal negative resistance seen by the motional arm at each trial
code of the search at tt is shown below. The steady amplitude of a code is
where its curve crosses the 50 ohm line (run ``signoff sim
signoff/nevtal.toml calibrated --corner tt --samples 0``, schematic).

.. image:: img/search_tt.png

Both plots are made by doc/plots.py (``make plots``, which needs matplotlib).

8. Open items
-------------

The items below are not characterised yet, and each is listed in
signoff/pending.

- Extracted figures: the core, DAC and buffer are not drawn.
- Power-up time and the model's agreement with the transistors: the
  Verilog-A model is not built.
- The calibration logic through the kit's OpenROAD flow.
- The ESR range, reset held until the amplitude settles, a full start-up from
  noise, the search with mismatch at ss_cold and ff_cold, and the corner
  crossings.
