# Duty bench operating point

**Seen.** The first duty deck started XOUT at 6.8 V.

**Cause.** A cosine drive current has its full value at t = 0, and the operating point took it as a DC current into the 10 kohm Norton resistance.

**Fix.** The drive is a sine of phase zero. Its remaining offset dies out in about 0.16 us.
