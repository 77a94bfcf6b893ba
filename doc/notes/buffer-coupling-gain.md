# Clock buffer coupling gain

**Seen.** With a 1 pF coupling capacitor the buffer's input carried only 0.46 of the XOUT swing at tt. The calibrated bench's jitter estimate was 0.699 ps at tt, of which the noise at XOUT alone gave 0.362 ps, so the buffer made about three quarters of the noise power.

**Cause.** The input stage (40 um NMOS, 120 um PMOS at minimum length) presented about 1.1 pF of gate and Miller capacitance, as large as the coupling capacitor. The stage's own noise, referred back to XOUT, was divided by the coupling gain and so doubled.

**Fix.** The coupling capacitor is a 42 um square MIM (2.65 pF) and the input stage is 24 um by 72 um, which still gives 1.9 mS at ss_cold. The coupling gain was 0.73 to 0.80 over the four corners on the schematic, and 0.76 to 0.82 on the extracted buffer (bufloop bench in the CI run). The bottom plate sits on XOUT and the top plate on the input.
