# Buffer loop gain without a break point

**Seen.** The loop of the buffer's first stage could not be broken by the bench, and the loop gain sits near 0.9 to 1.0 from about 10 to 100 MHz, so its unity crossing falls anywhere from 5.5 to 224 MHz over the corners.

**Cause.** The feedback resistor is inside the cell, and its parallel gate-drain capacitance holds the loop gain flat over a wide band.

**Fix.** The bufloop deck injects test currents at the inner nodes `in` and `stage1` in two AC runs and forms the loop gain from the 2 x 2 impedance matrix, which keeps the real loads. pm_deg is the smallest margin over every frequency up to the last crossing, and pm_cross_deg is the margin at the crossing. After layout both nodes must be labelled in the top cell.
