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

.save v(CLK) v(XOUT) v(vsup) v(ppar) v(pfreq)

.control
set num_threads=1
op
let xpp  = v(ppar)
let fclk = v(pfreq)
set xpp  = $&xpp
set fclk = $&fclk
ac lin 1 $fclk $fclk
let iamp = 0.5*$xpp/mag(v(XOUT))
alter @icore[sin] = [ 0 $&iamp $fclk ]
* The self-bias settles in about 1 us, so 8 us leaves ample margin before
* the measured window.
tran 100p 9u 0 100p

let half   = v(vsup)[0]/2
let tstart = 8u
let ok     = 1

* ------------------------------------------------------------------------------
* Twenty whole periods, edge by edge
* ------------------------------------------------------------------------------
let tr = -1
meas tran tr when v(CLK)=$&half rise=1 from=$&tstart
if tr < tstart
  let ok = 0
end
let tfirst = tr
let tprev  = tr
let thigh  = 0
repeat 20
  let tf = -1
  meas tran tf when v(CLK)=$&half fall=1 from=$&tprev
  if tf <= tprev
    let ok = 0
  end
  let tr = -1
  meas tran tr when v(CLK)=$&half rise=1 from=$&tf
  if tr <= tf
    let ok = 0
  end
  let thigh = thigh + tf - tprev
  let tprev = tr
end
let tlast = tprev

* ------------------------------------------------------------------------------
* XOUT amplitude
* ------------------------------------------------------------------------------
let xmax = -1
let xmin = 9
meas tran xmax max v(XOUT) from=$&tstart
meas tran xmin min v(XOUT) from=$&tstart

if ok > 0
  let duty_pct = 100*thigh/(tlast - tfirst)
  print duty_pct
else
  echo "duty measurement failed"
end
if xmax > xmin
  let xout_pp_meas = xmax - xmin
  print xout_pp_meas
end
.endc
.end
