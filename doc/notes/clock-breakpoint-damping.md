# Clock breakpoints damped the crystal

**Seen.** The first power-up runs on the core model froze at code 30 at tt with 0.65 Vpp, where the model's describing function gives about 0.95 Vpp at code 23 and 1.04 Vpp at code 31. The same model with the code pins on fixed sources reached 0.92 Vpp at code 23 in 3 ms. Adding only the 1 MHz pulse source of CAL_CLK (with its 500 ohm and 5 fF) to that fixed run cut the steady amplitude to 0.52 Vpp.

**Cause.** Every corner of a pulse source is a breakpoint, and ngspice restarts the integration there at first order with a short step. Backward Euler damps a stored oscillation, and at four corners a microsecond that loss stands far above the crystal's own (Q of 42,500). It acts as extra series resistance, so the small-signal growth hardly moves while the equilibrium amplitude falls.

**Fix.** CAL_CLK is a squared sine from a behavioural source (0.5 VDDD (1 + tanh(20 sin(2 pi 1 MHz t)))), which has no breakpoints and edges of about 25 ns. The model bench and bench/system.sp use it. With it, the fixed-code run with a clock gives the same 0.919 Vpp at 3 ms as the run without one.
