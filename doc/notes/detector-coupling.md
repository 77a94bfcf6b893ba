# Detector coupling capacitor

**Seen.** With 0.5 pF of coupling the gain from XOUT amplitude to VPK was about 0.66, under the 0.7 that the offset budget needs.

**Cause.** The follower gate carries about 90 fF, so the coupling divider is 0.85. The body effect of an NMOS follower with its bulk on VSS adds a factor of about 0.78.

**Fix.** 1 pF coupling with a wide follower near weak inversion at the crest. The load on XOUT stays about 86 fF.

**Seen again.** Once the detector bench ran at every corner, the gain was 0.698 at ss_hot with 1 pF, and 0.717 at tt.

**Fix.** 1.5 pF coupling (a 32 um square MIM) raises the divider to 0.94 and the gain to 0.715 at ss_hot and 0.740 at tt (detector bench, schematic, in the CI run). The lower and upper ladder steps grew by the same 2.8 %, so the trips at XOUT stay where they were (AMP_LO rising at 0.657 Vpp at tt against 0.659 Vpp).
