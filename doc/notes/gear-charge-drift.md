# Core collapse under gear integration

**Seen.** A forced 25 MHz drive between XIN and XOUT at code 15 (tt, schematic) drove XIN's average up by 0.8 V and XOUT to ground within 40 us, and the negative resistance went positive. The run used `method=gear` with a 1.6 ns step (25 points a cycle).

**Cause.** Gear's numerical damping on a large, nearly lossless 25 MHz current leaves a small net charge each cycle on the high-impedance XIN node. The self-bias resistor cannot remove it as fast as it builds up. The same deck with gear at 0.4 ns, and with trapezoidal integration at 1.6 ns, kept XIN and XOUT near 0.45 V and 0.37 V with no collapse.

**Fix.** The oscillator benches use trapezoidal integration (`method=trap`, the default) with a fixed maximum step. The system deck uses a 0.5 ns step, because trapezoidal integration at 1.6 ns also warps a 25 MHz resonance down by about 0.5 %.
