# Whole-circuit run started with a collapse

**Seen.** The first system run (tt, schematic) preset the motional arm for about 1 Vpp at XOUT while the logic held code 15. XOUT's average jumped to 1.86 V, its swing fell to 0.17 Vpp within 3 us, and growth_pct read 93 %, which no crystal envelope can do.

**Cause.** The abrupt start put far more swing on the core than code 15 sustains, before XIN's self-bias had moved. The stack clipped and absorbed energy. The growth figure was taken from the XOUT swing, which followed that recovery rather than the crystal's energy.

**Fix.** The preset is lower (about 0.75 Vpp), and growth_pct is taken from the motional current's fundamental, which only the crystal's energy sets.
