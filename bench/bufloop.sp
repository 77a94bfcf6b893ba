bufloop -- loop gain of the self-biased buffer input stage
* ==============================================================================
* bufloop.sp -- loop gain of the self-biased buffer input stage
* ==============================================================================

.param fclk  = 25e6

* ------------------------------------------------------------------------------
* Core as the XOUT termination, no drive
* ------------------------------------------------------------------------------
.include bench/xout_core.sp

* ------------------------------------------------------------------------------
* Buffer supply
* ------------------------------------------------------------------------------
VD    vsup 0    {vddd}
RD    vsup VDDD 1

* ------------------------------------------------------------------------------
* Buffer and rated load
* ------------------------------------------------------------------------------
VXB   XOUT BUFIN 0
XBUF  VDDD 0 BUFIN CLK clkbuf
CL    CLK  0 0.2p

* ------------------------------------------------------------------------------
* Test currents at both ends of the feedback resistor
* ------------------------------------------------------------------------------
* The loop is not cut. Two runs inject a current into the stage input and
* the stage output in turn, and the loop gain follows from the 2 x 2
* transimpedance matrix as T = -z12*z21/(z11*z22), which keeps the real load
* on both nodes. The same matrix gives the stage transconductance y21 - y12.
IIN   0 XBUF.in     DC 0 AC 1
IOUT  0 XBUF.stage1 DC 0 AC 0
IXO   0 XOUT        DC 0 AC 0

* ------------------------------------------------------------------------------
* Parameters handed to the control block
* ------------------------------------------------------------------------------
VPF   pfreq 0 {fclk}

.save v(XBUF.in) v(XBUF.stage1) v(XOUT) v(pfreq) i(VXB)

.control
set num_threads=1
op
let fclk = v(pfreq)
set fclk = $&fclk

ac dec 40 10 10g
let z11 = v(XBUF.in)
let z21 = v(XBUF.stage1)

alter IIN  acmag = 0
alter IOUT acmag = 1
ac dec 40 10 10g
let z12 = v(XBUF.in)
let z22 = v(XBUF.stage1)
let z11 = ac1.z11
let z21 = ac1.z21

* ------------------------------------------------------------------------------
* Loop gain and phase margin
* ------------------------------------------------------------------------------
let loop   = -z12*z21/(z11*z22)
let lmag   = mag(loop)
let lph    = 180/pi*cph(loop)
let det    = z11*z22 - z12*z21
let gmf    = real((z12 - z21)/det)
let dcgain = lmag[0]
print dcgain

* Cgd in parallel with the feedback resistor holds the loop gain near one
* from about 10 to 100 MHz, so the unity crossing can land anywhere in that
* band. pm_deg is therefore the least margin, 180 deg plus the phase, over
* every frequency up to the last crossing; pm_cross_deg is the margin at it.
let ugf_hz = -1
meas ac ugf_hz when lmag=1 fall=last
if ugf_hz > 0
  let phu = 0
  let phmin = 0
  meas ac phu find lph at=$&ugf_hz
  meas ac phmin min lph to=$&ugf_hz
  let pm_deg = 180 + phmin
  let pm_cross_deg = 180 + phu
  print ugf_hz pm_deg pm_cross_deg
else
  echo "loop gain never falls through unity"
end

* ------------------------------------------------------------------------------
* Stage transconductance and XOUT load at the clock frequency
* ------------------------------------------------------------------------------
let gm_s = 0
meas ac gm_s find gmf at=$fclk
let gm1_ms = 1e3*gm_s
print gm1_ms

alter IOUT acmag = 0
alter IXO  acmag = 1
ac lin 1 $fclk $fclk
let cbuf_ff = 1e15*imag(i(VXB)/v(XOUT))/(2*pi*frequency)
let xin_gain = mag(v(XBUF.in)/v(XOUT))
print cbuf_ff xin_gain
.endc
.end
