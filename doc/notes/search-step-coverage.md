# XOUT after a code step, from pooled sweeps

**Seen.** The first runs of the search bench's judgement stopped at code 15 with "XOUT does not rise with the drive across the sweep" at every corner (`signoff sim signoff/nevtal.toml calibrated --corner tt,ss_hot,ss_cold,ff_cold --samples 0`). Code 15's sweep had not reached the motional current at which START's flag leaves it, so a second sweep was run from there, and the two disagreed by 4 to 5 % where they met: at tt the first sweep gave 0.4235 Vpp at 0.571 mA, the second 0.4065 Vpp at 0.578 mA.

**Cause.** The first windows of a ramp carry the end of the settling (XOUT's mean still moves, which lifts the peak-to-peak), and the core's self-bias lags a fast ramp by a few microseconds, so XOUT at a given motional current depends on how fast the drive moves: the first sweep ramped at about 96 uA/us, the second at 6 uA/us. Pooling windows of two such sweeps puts a step into XOUT against the drive.

**Fix.** The judgement's table leaves out the first two windows of every sweep, and the first sweep of a code now reaches the motional current that the step needs past those windows, so a second sweep is run only where the first one misses by more. Neighbouring windows may still differ by up to 3 %, and a larger drop fails the run as a garbled sweep. The step's XOUT keeps an uncertainty of a few per cent from the ramp's speed, which matters only where it lands near a trip: at tt bit 0's step to code 10 landed 0.2 mV above AMP_LO's rise in a run with 7 us of settling, and the search froze 10, while in the CI run with 8 us it landed 5.4 mV below and the search froze 11 (datasheet section 6).

**Seen again at full code.** In the next CI run the search at ff_cold stopped at code 31 with the same message. START's short sweep (a 4 us ramp about the drive at which AMP_LO's rise was expected, from code 15's XOUT per mA and a factor of 1.4) began above the rise there once its first windows were left out, and the second, narrower ramp that extended it disagreed with it by more than 3 %.

**Fix.** The short ramp now spans 0.65 to 1.2 of the expected drive, and where it still misses the rise it is run again about the rise, from its own XOUT per mA, and replaces the first one instead of being pooled with it. At ff_cold the first ramp then reached the rise (a copy of the run on the CI folder's own sweeps).
