# Detector coupling capacitor

**Seen.** With 0.5 pF of coupling the gain from XOUT amplitude to VPK was about 0.66, under the 0.7 that the offset budget needs.

**Cause.** The follower gate carries about 90 fF, so the coupling divider is 0.85. The body effect of an NMOS follower with its bulk on VSS adds a factor of about 0.78.

**Fix.** 1 pF coupling with a wide follower near weak inversion at the crest. The load on XOUT stays about 86 fF.
