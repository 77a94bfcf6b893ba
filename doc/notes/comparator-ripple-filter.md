# Ripple filter in the comparator

**Seen.** A 0.1 pF filter on the comparator's first-stage output widened the gap between the rising and falling trips to about 58 mV pp at XOUT.

**Cause.** The filter made the comparator lag the amplitude ramp.

**Fix.** The filter was removed. The detector ripple (about 4 mV pp at VPK, mostly 25 MHz feedthrough) is covered by the hysteresis.
