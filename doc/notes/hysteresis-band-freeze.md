# A code inside AMP_LO's hysteresis froze one low

**Seen.** The first model runs at the four corners froze at ss_cold with frozen_ms = 19.644 (``signoff sim signoff/nevtal.toml model --corner ss_cold``). The search kept code 9, tried 8, set bit 0 again and froze 9 with VALID at 11.644 ms. AMP_LO stayed low, and the watchdog raised the code to 10 after its 8 ms period.

**Cause.** Code 9 settles at 0.5613 Vpp in the model, between AMP_LO's fall (0.5588 Vpp) and its rise (0.5710 Vpp) on the slow ramp at ss_cold. Approached from code 11 the envelope falls, AMP_LO stays high and the code is kept. The last trial (code 8) drops AMP_LO, and back at code 9 the envelope settles below the rise, so the flag never returns. One code step near the frozen code is 4 to 8 % and the hysteresis about 2 %, so a code lands in the band at roughly one corner in four.

**Fix.** The logic's first watchdog period after the freeze is a check period of 2000 cycles (about four envelope time constants) until AMP_LO has been seen high in FROZEN or the code has been raised once. Later periods stay at 8000 cycles, so a loss is still declared only after the long periods. The Icarus case `band` places code 9 in a 2 % hysteresis band: it freezes at 12.91 ms with the check period and at 18.91 ms without it (the logic with CHECK_CYCLES set to 8000, built in build/rtl_work/check).
