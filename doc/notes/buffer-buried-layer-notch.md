# Buried-layer notch at the buffer's filter capacitor

**Seen.** The first DRC run of the buffer with its reference filter failed NBL.b (a buried-layer notch under 1.5 um) at the top tie row of the filter capacitor's well.

**Cause.** The kit's deck derives buried layer inside any wide N-well, about 1 um in from its edge. The ntap1 rows drew their own buried layer almost out to the well's edge, and the two shapes left a 1.45 um notch between them.

**Fix.** The tie rows are 78 um long and stay 1.3 um inside the drawn well, so the derived layer covers their own.
