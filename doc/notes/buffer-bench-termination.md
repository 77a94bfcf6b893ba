# Buffer benches terminated by a fixed source

**Seen.** signoff refused the duty and bufloop decks because they never used the analog supply, which the corners set.

**Cause.** Both decks stood for the core with 10 kohm to a fixed 0.65 V. The real XOUT is held by the core on VDDA: its DC level is 0.588 V at tt at code 12, and C0 feeds XOUT back to XIN, so the core adds about gm C0 / (C0 + CL) of conductance at 25 MHz.

**Fix.** Both decks now terminate XOUT with the core itself at code 12 on VDDA, with its load capacitors, pads and C0. The duty deck sets its drive from the small-signal impedance at XOUT and prints the amplitude it reaches (0.509 and 0.922 Vpp for 0.5 and 0.9 at tt). The phase margin at tt moved from 120.2 to 119.1 degrees.
