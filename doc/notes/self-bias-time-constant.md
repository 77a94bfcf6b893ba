# Slow self-bias of XIN under large swing

**Seen.** In the calibrated bench the negative resistance at a given drive still drifted 10 to 20 us after the drive was applied, and XOUT's average moved from 0.2 V to 0.57 V. The amplitudes found at codes 11 and 15 came out in the wrong order (0.675 V and 0.636 V) at tt.

**Cause.** Under large swing the stack clips and its loop gain collapses, so XIN's average follows the new operating point only through the feedback resistor and the 17 pF pin. At 1 Mohm that is 17 us, longer than the bench's settling time. The real oscillator tracks, because its envelope moves over milliseconds, but a drive ramp of tens of microseconds does not.

**Fix.** The feedback resistor in xo_core is now 200 kohm (3.4 us). It costs under 2 ohm of negative resistance at the pins, and its noise is far below the core's.
