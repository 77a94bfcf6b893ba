# Noise analysis gave no data in the search bench

**Seen.** The calibrated bench stopped at its last step with "no data saved for Noise analysis; analysis not run" at every corner, after the search itself had finished.

**Cause.** The noise deck carried a save list for the AC gains. Under a save list ngspice keeps none of the noise vectors, and then reports the analysis as not run.

**Fix.** The noise deck has no save list. Its circuit is small, so saving every node costs little.
