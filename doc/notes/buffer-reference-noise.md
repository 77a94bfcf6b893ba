# Clock buffer reference noise

**Seen.** With the coupling gain at 0.73 or more, the jitter estimate from a noise-only copy of the calibrated bench's .noise deck, run on the schematic and not kept, was still 0.678 ps at tt and 0.701 ps at ss_hot, above 0.55 ps.

**Cause.** The .noise contributions showed that the largest part came from the reference leg. The 5 uA diode and its rhigh resistor set the gate of the 1 to 20 current source directly, so their noise current reached the input stage's source twentyfold. The bypass on that source is a short at 25 MHz only for the stage, not for a current source.

**Fix.** An RC filter of 200 kohm (rhigh) and 12 pF (a PMOS in inversion) sits between the reference and the source's gate, with its corner near 70 kHz, and the source's bypass grew to 40 pF. The filter draws no current. On the same deck the estimate fell to 0.470 ps at tt, 0.527 ps at ss_hot, 0.454 ps at ss_cold and 0.424 ps at ff_cold. In the CI run with the filter and the extracted buffer, the calibrated bench gives 0.458 ps at tt and 0.521 ps at ss_hot.

**First attempt.** The PMOS capacitor was first written with its gate on VDDD and its source and drain on the filter node, which left the channel off and gave a fraction of the capacitance. The gate is now on the filter node and the channel, source, drain and well on VDDD.
