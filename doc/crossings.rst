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

The table below gives the figures of the run of ``make crossings`` made after
the buffer's reference filter and the detector's 1.5 pF coupling were in
place. Every row of the sign-off configuration was met at every crossing.
An earlier run missed amp_lo_hysteresis at ff_wcs_cold (-8.2 %), because the
bench read a chatter pulse as the falling trip. The bench was mended
(note detector-slow-ramp in doc/notes) and the detector rerun at all four
crossings.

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
   * - Frozen code
     - 11
     - 13
     - 11
     - 12
     -
   * - XOUT amplitude, frozen code
     - 0.663 Vpp
     - 0.668 Vpp
     - 0.708 Vpp
     - 0.705 Vpp
     - 0.5 to 0.9 Vpp
   * - Power, both rails
     - 0.282 mW
     - 0.437 mW
     - 0.327 mW
     - 0.462 mW
     - <= 2 mW at tt
   * - Jitter, .noise estimate
     - 0.433 ps
     - 0.522 ps
     - 0.511 ps
     - 0.413 ps
     - <= 1 ps
   * - Crystal drive held in reset
     - 53.4 uW
     - 31.2 uW
     - 41.1 uW
     - 46.3 uW
     - <= 100 uW
   * - Detector gain
     - 0.734
     - 0.717
     - 0.708
     - 0.757
     - >= 0.7
   * - AMP_LO hysteresis, slow ramp
     - 1.83 %
     - 2.06 %
     - 2.22 %
     - 1.23 %
     - 0.5 to 3 %
   * - AMP_LO edges on the slow ramp
     - 4
     - 4
     - 4
     - 8
     - 2 expected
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
     - 104.4 deg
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
     - 16.5 us
     - 13.0 us
     - 12.5 us
     - 19.3 us
     - <= 20 us

2. Findings
-----------

The buffer's input settles in 19.3 us at ff_wcs_cold, within 0.7 us of its
limit. Its reference filter (200 kohm of rhigh and 12 pF) is slowest with wcs
resistors, and the cold, fast inverter needs the most accurate bias. The
margin is kept as it is, because the filter halves the jitter estimate.

AMP_LO gives extra pulses near its trips on the slow ramp: one at every
crossing and at every sign-off corner, three at ff_wcs_cold. The lower
comparator's hysteresis, about 2 mV at VPK, lies below the detector's 4 mV pp
ripple. This is listed as open in signoff/pending (amp_lo_chatter).
