# A code step ended a good trial early

**Seen.** With early decisions taking a trial's starting level from AMP_LO at its first cycle, the model at tt ended bit 4's trial (code 15) at cycle 101 with its bit set again, and the search froze at code 16 instead of 12 (`signoff sim signoff/nevtal.toml model --corner tt`, frozen_ms 8.85, run of the model bench before the fix).

**Cause.** XOUT's amplitude is the motional current times the network's ratio, and the ratio follows the core's transconductance. When the code steps from 31 to 15 the motional current cannot change at once, but XOUT drops at once from 0.70 to 0.60 Vpp, below AMP_LO's fall, and then grows with the envelope's time constant, passing AMP_LO's rise 120 us later. AMP_LO, synchronised two cycles late, was still high at the trial's first cycle, so the trial counted as one that began high, and the low samples at cycles 100 and 101 ended it.

**Fix.** The trial's starting level is sampled at its 20th cycle, after the core's bias (7 to 11 us, startup bench), the detector's droop, the comparator and the synchroniser have followed the step. A dip at the step now makes the trial one that began low, judged at the end of its wait. An Icarus case holds AMP_LO low for the first 60 cycles of bit 4's trial and expects the full wait with the bit kept.
