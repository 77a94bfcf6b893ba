# DAC substrate ring corners

**Seen.** The kit's DRC deck reported four pSD.b errors (pSD space under 0.31 um) at the corners of the DAC's substrate ring, at (-1.1, -0.75), (-1.1, 17) and the two on the right.

**Cause.** The ring is four ptap1 strips. The side strips stop 0.3 um short of the top and bottom strips, so that no two ptap1 contact arrays overlap or crowd each other at a joint. Each ptap1 draws its own pSD only 0.03 um beyond its Activ, so the pSD of two neighbouring strips stood 0.24 um apart.

**Fix.** A pSD rectangle over each side strip reaches into the top and bottom strips and closes the gap, and a Metal1 rectangle over each side strip joins the four strips into one VSS ring.
