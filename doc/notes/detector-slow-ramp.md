# Detector slow ramp range

**Seen.** The detector bench's slow ramp first ran between fixed ends, 0.62 and 0.70 Vpp. At ss_cold and ss_hot, where AMP_LO falls near 0.55 and 0.59 Vpp, it never fell, and the slow trips were not found. Once the ends followed the fast ramp's trips, AMP_LO at ff_cold rose and fell within the first 1.5 us, and the slow fall was read as 0.79 Vpp.

**Cause.** The thresholds move with VDDA and the corner by more than the fixed range allowed. At ff_cold the step from zero to the ramp's lower end lifted the peak detector's output past the threshold for about a microsecond.

**Fix.** The slow ramp runs from 3 % below the fast ramp's fall to 3 % above its rise, set in the control block once the fast ramp has run, and its trips are measured only after the ramp starts.
