* ==============================================================================
* duty_measure.sp -- buffer duty cycle, edge by edge, for the duty benches
* ==============================================================================
* Needs ICORE driving XOUT, VD and vsup for the buffer's supply, and the
* parameters xout_pp and fclk on ppar and pfreq.
.save v(CLK) v(XOUT) v(vsup) i(VD) v(ppar) v(pfreq)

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
* 8 us covers about ten time constants of the input self-bias. Steps of at
* most 100 ps give the duty cycle within 0.01 % of 20 ps steps at tt, in a
* fifth of the CPU time.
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
