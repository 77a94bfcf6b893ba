# d_cosim input bridge thresholds

**Seen.** With the adc_bridge's in_low below in_high, the logic counted its waits at twice the rate.

**Cause.** An input between the two thresholds becomes unknown, and Icarus takes 0 to x to 1 as two rising clock edges.

**Fix.** in_low equals in_high at half of VDDD in every deck that runs the logic.
