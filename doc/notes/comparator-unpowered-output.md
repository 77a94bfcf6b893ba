# Comparator output with VDDA absent

**Seen.** An NMOS second stage driven straight from the first-stage output pulled the VDDD-side node low at ff_cold, so AMP_LO could read high.

**Cause.** The first stage's low level (about 0.9 V) is above the NMOS threshold.

**Fix.** A PMOS gain stage with a VBN load drives the crossing NMOS rail to rail. Without VDDA that NMOS is off, and the weak lv PMOS holds the VDDD-side node up, so both flags read low.
