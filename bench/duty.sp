duty -- clock buffer duty cycle from a Norton XOUT drive
* ==============================================================================
* duty.sp -- clock buffer duty cycle and supply current
* ==============================================================================

.param xout_pp = 0.5
.param fclk    = 25e6

* ------------------------------------------------------------------------------
* Core as the XOUT source
* ------------------------------------------------------------------------------
.include bench/xout_core.sp

* The motional current is replaced by a Norton drive into XOUT, whose
* amplitude the control block sets from the small-signal impedance there.
* Sine phase 0, so the operating point sees no drive.
ICORE 0    XOUT DC 0 AC 1 SIN(0 1u {fclk})
VPP   ppar 0    {xout_pp}
VPF   pfreq 0   {fclk}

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
