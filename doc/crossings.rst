.. ============================================================================
.. crossings.rst -- shortest benches at the corner crossings
.. ============================================================================

Corner crossings
================

The sign-off corners pair slow MOS with the low supplies and wcs passives, and
fast MOS with the high supplies, bcs passives and -40 C. The specification's
ranges also allow the crossings below, which ``make crossings`` runs with each
block's shortest bench (bench/crossings.toml, one nominal run a bench and
corner, no mismatch). The core, the DAC and the buffer were simulated as
extracted from their layouts and the other blocks as schematics.

============ ===== ====== ====== ===== ==========
Corner       MOS   VDDA   VDDD   Temp. Passives
============ ===== ====== ====== ===== ==========
ss_cold      ss    2.97 V 1.08 V -40 C wcs
ff_hot_low   ff    2.97 V 1.08 V 105 C bcs
ss_bcs_hot   ss    2.97 V 1.08 V 105 C bcs
ff_wcs_cold  ff    3.63 V 1.32 V -40 C wcs
============ ===== ====== ====== ===== ==========

1. Results
----------

The table below gives the figures of the run of ``make crossings JOBS=4``
made after the comparators' ripple filters, hysteresis steering and keeper
were in place and the detector bench crossed each threshold at 0.3 mV/us.
Every row of the sign-off configuration was met at every crossing, the edge
rows included. Before the filters AMP_LO gave 4 edges at three crossings and
8 at ff_wcs_cold where 2 are expected (doc/notes/detector-slow-ramp.md). The
ss_cold column is the sign-off corner of the same name, run again here.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Negative resistance, full code
     - 396.5 ohm
     - 377.9 ohm
     - 370.5 ohm
     - 415.6 ohm
     - >= 250 ohm
   * - DAC smallest step at a major carry
     - 0.993 LSB
     - 0.968 LSB
     - 0.986 LSB
     - 0.977 LSB
     - >= 0.5 LSB
   * - Frozen code (calibrated bench)
     - 12
     - 14
     - 12
     - 15
     - 
   * - XOUT amplitude, frozen code
     - 0.733 Vpp
     - 0.688 Vpp
     - 0.747 Vpp
     - 0.789 Vpp
     - 0.5 to 0.9 Vpp
   * - AMP_LO fall that the search meets
     - 0.564 Vpp
     - 0.618 Vpp
     - 0.621 Vpp
     - 0.662 Vpp
     - 
   * - Frozen amplitude above that fall
     - 29.9 %
     - 11.3 %
     - 20.3 %
     - 19.2 %
     - 
   * - AMP_LO rise on the up ramps
     - 0.714 Vpp
     - 0.680 Vpp
     - 0.723 Vpp
     - 0.777 Vpp
     - 
   * - Power, both rails
     - 0.300 mW
     - 0.456 mW
     - 0.346 mW
     - 0.538 mW
     - <= 2 mW at tt
   * - Jitter, .noise estimate
     - 0.438 ps
     - 0.529 ps
     - 0.518 ps
     - 0.428 ps
     - <= 1 ps
   * - Crystal drive held in reset
     - 54.3 uW
     - 31.2 uW
     - 41.2 uW
     - 46.6 uW
     - <= 100 uW
   * - Detector gain
     - 0.745
     - 0.712
     - 0.702
     - 0.757
     - >= 0.7
   * - AMP_LO hysteresis, 0.3 mV/us
     - 2.45 %
     - 2.04 %
     - 2.11 %
     - 2.02 %
     - 0.5 to 3 %
   * - AMP_HI hysteresis, 0.3 mV/us
     - 1.93 %
     - 1.60 %
     - 1.67 %
     - 1.62 %
     - 
   * - AMP_LO and AMP_HI edges, 0.3 mV/us
     - 2 and 2
     - 2 and 2
     - 2 and 2
     - 2 and 2
     - exactly 2
   * - Duty cycle, XOUT 0.5 Vpp
     - 50.95 %
     - 50.90 %
     - 50.86 %
     - 51.41 %
     - 45 to 55 %
   * - Duty cycle, XOUT 0.9 Vpp
     - 50.63 %
     - 50.03 %
     - 50.41 %
     - 50.41 %
     - 45 to 55 %
   * - Buffer loop phase margin
     - 104.3 deg
     - 109.4 deg
     - 108.6 deg
     - 105.2 deg
     - >= 60 deg
   * - Core bias settling
     - 11.3 us
     - 6.8 us
     - 6.7 us
     - 11.3 us
     - <= 1000 us
   * - Buffer input settling
     - 16.6 us
     - 13.0 us
     - 12.6 us
     - 19.3 us
     - <= 20 us

2. Findings
-----------

The buffer's input settles in 19.3 us at ff_wcs_cold, within 0.7 us of its
limit. Its reference filter (200 kohm of rhigh and 12 pF) is slowest with wcs
resistors, and the cold, fast inverter needs the most accurate bias. The
margin is kept as it is, because the filter halves the jitter estimate.

The detector gain is 0.702 at ss_bcs_hot, 0.3 % above its project row.

The calibrated bench froze 14 at ff_hot_low and 15 at ff_wcs_cold. It
then judged each trial by AMP_LO on its drive sweeps' up ramps, where AMP_LO
rises above its rise at the search's rate; a search at the crystal's rate
keeps every code whose amplitude stays above the fall that it meets (0.618
and 0.662 Vpp there), so it can freeze lower. The bench now judges each
trial as the logic meets it (datasheet section 6), and ``make crossings`` has
not been run again since, so the crossings' search results above are those
of the earlier judgement.
