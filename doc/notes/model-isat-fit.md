# The core model missed the transistors at low codes

**Seen.** In the first CI run with the model bench, model_agreement failed at ss_cold: the model froze at code 8 with 0.575 Vpp, where the transistors give 0.488 Vpp at that code (17.88 %). The other corners agreed within 4.2 %. Earlier fits had shown the same trend at the low codes of the 15 and 25 ohm records.

**Cause.** isat was a straight line through the sweeps at codes 11 and 31, with an intercept. At high codes XOUT clips near ground, so isat grows more slowly than the bias there, and the line's intercept came out at about 80 uA. Below code 11 that intercept kept isat, and so the amplitude, far too high. The crossing was also matched with the two-port of the sweep code itself, while the power-up simulates the model's averaged linear parts, which moved the model's own steady amplitude at code 11 by up to 5 % (ff_cold).

**Fix.** isat(code) = isat_step code + isat_curve code^2, through the origin (no bias, no current), and each sweep code's isat is matched in the model's own network. On the first CI run's fits this puts the model's describing function at 0.499 Vpp at code 8 at ss_cold, against 0.488 Vpp on the transistors.

The low-ESR records moved too. With the old fit (and code 3 swept as well), the model froze at 21.95 ms at 15 ohm and ss_cold; refitted, every record at 15 and 25 ohm froze within 14.0 ms, although the model still lies 10 to 21 % below the transistors at codes 6 to 8 (datasheet, section 10).
