# Ripple filter in the comparator

**Seen.** A 0.1 pF filter on the comparator's first-stage output widened the gap between the rising and falling trips to about 58 mV pp at XOUT.

**Cause.** The filter made the comparator lag the amplitude ramp. The first-stage output moves by volts for a few mV at the input and is driven by tens of nA, so a small capacitor there is a long delay.

**Fix.** The filter was removed, and the detector ripple (about 4 mV pp at VPK, mostly 25 MHz feedthrough) was left to the hysteresis.

**Seen later.** The hysteresis, about 2 mV at VPK, lies below that ripple. AMP_LO gave 4 edges where 2 are expected on the detector bench's slow ramp at every sign-off corner, and 8 at the ff_wcs_cold crossing (doc/crossings.rst).

**Fix.** One RC ahead of each comparator input in wincomp, on VPK, VTL and VTH alike: 1 Mohm of rhigh (w = 0.5 um, l = 308 um) and 1 pF of cap_cmim, a corner near 160 kHz. The hold node itself is unchanged, so the detector bench still reads VPK and detector_gain there. The three filters are repeated instances of one geometry, so their lag and their spread move VPK and both thresholds together. No current flows through them, so the rhigh spread (0.62 to 1.45 Mohm over the corners and -40 to 105 C, from an .op of the resistor alone) changes only the lag. At tt the filtered node carried 17 uV pp of ripple against 4.3 mV pp on VPK. The filters alone still left a kick at each trip, which steering of the hysteresis current and a keeper on LOUT2 removed (doc/notes/comparator-switching-kick.md). The hysteresis stays near 2 mV at the comparators' inputs.

The lag shows on the detector bench's fast ramp (6.7 mV/us at XOUT): the fast AMP_LO hysteresis (lo_hysteresis_pct) grew from 5.9 % to 12.1 % at tt. The rise moved up by 14 mV and the fall down by 21 mV, about 2 and 3 us more lag, more than the RC's 1 us because the input pair's gate and Miller capacitance add to the filter's. At 0.3 mV/us the same lag is worth 0.6 to 1 mV at XOUT on each side. The bench's slow windows are therefore placed from the hold node rather than from the fast trips (doc/notes/detector-slow-ramp.md).

Runs, on the schematic of the detector and comparators: `signoff sim signoff/nevtal.toml detector --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/work/detector/final`, and `make crossings JOBS=3` for the crossings. The figures are in doc/crossings.rst and in the detector's slow-ramp note.
