duty -- clock buffer duty cycle from a Norton XOUT drive
* ==============================================================================
* duty.sp -- clock buffer duty cycle and supply current
* ==============================================================================

.param xout_pp = 0.5
.param fclk    = 25e6
.param rcore   = 10k
.param vcore   = 0.65

* ------------------------------------------------------------------------------
* Drive amplitude from the XOUT admittance
* ------------------------------------------------------------------------------
* The load capacitor follows the kit's corner area density (cap_carea) plus
* its fixed sidewall term, so XOUT stays at xout_pp at every corner. cbuf is
* the buffer's own load on XOUT, taken from the AC analysis of the loop bench.
.param side  = 98.3
.param cload = {cap_carea*side*side + 40e-18*4*side}
.param cpad  = 1p
.param cbuf  = 0.55p
.param omega = {2*3.14159265*fclk}
.param ydc   = {1/rcore}
.param yac   = {omega*(cload + cpad + cbuf)}
.param iamp  = {0.5*xout_pp*sqrt(ydc*ydc + yac*yac)}

* ------------------------------------------------------------------------------
* Supply and XOUT node
* ------------------------------------------------------------------------------
VD    vsup 0    {vddd}
RD    vsup VDDD 1

XCX   XOUT 0    cap_cmim w={side*1u} l={side*1u}
CPAD  XOUT 0    {cpad}
RCORE XOUT xdc  {rcore}
VCORE xdc  0    {vcore}
* Sine phase 0, so the operating point sees no drive. The DC step that the
* start leaves on XOUT dies out with rcore*cload, about 0.16 us.
ICORE 0    XOUT SIN(0 {iamp} {fclk})

* ------------------------------------------------------------------------------
* Buffer and rated load
* ------------------------------------------------------------------------------
XBUF  VDDD 0 XOUT CLK clkbuf
CL    CLK  0 0.2p

.save v(CLK) v(XOUT) v(vsup) i(VD)

.control
set num_threads=1
* 8 us covers about ten time constants of the input self-bias
tran 20p 9u 0 20p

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
let count  = 0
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
  let count = count + 1
end
let tlast = tprev

* ------------------------------------------------------------------------------
* XOUT amplitude and supply current
* ------------------------------------------------------------------------------
let xmax = -1
let xmin = 9
meas tran xmax max v(XOUT) from=$&tstart
meas tran xmin min v(XOUT) from=$&tstart
let iavg = 1
meas tran iavg avg i(VD) from=$&tfirst to=$&tlast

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
if iavg < 0
  let ivddd_ua = -1e6*iavg
  print ivddd_ua
end
.endc
.end
