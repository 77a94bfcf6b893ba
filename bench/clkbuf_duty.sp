clkbuf_duty -- clock buffer alone, duty cycle from a Norton XOUT source
* ==============================================================================
* clkbuf_duty.sp -- clock buffer duty cycle from the core's output impedance
* ==============================================================================

.param xout_pp = 0.5
.param fclk    = 25e6
.param xbias   = 0.6

* ------------------------------------------------------------------------------
* XOUT source
* ------------------------------------------------------------------------------
* The core at the frozen code, seen from XOUT: its load capacitor, pad and
* C0 give about 16 pF to ground, and its output conductance and feedback
* resistor about 10 kohm to its bias point. The motional current becomes a
* Norton drive, set from the small-signal impedance for xout_pp. Sine phase
* 0, so the operating point sees no drive.
VXB   xbias 0    {xbias}
RXO   xbias XOUT 10k
CXO   XOUT  0    16p
ICORE 0     XOUT DC 0 AC 1 SIN(0 1u {fclk})
VPP   ppar  0    {xout_pp}
VPF   pfreq 0    {fclk}

* ------------------------------------------------------------------------------
* Buffer supply
* ------------------------------------------------------------------------------
VD    vsup 0    {vddd}
RD    vsup VDDD 1

* ------------------------------------------------------------------------------
* Buffer and rated load
* ------------------------------------------------------------------------------
XBUF  VDDD 0 XOUT CLK clkbuf
CL    CLK  0 0.2p

.include bench/duty_measure.sp
.end
