detector -- amplitude detector and window comparator trip points
* ==============================================================================
* detector.sp -- detector and comparator trips on a ramped XOUT
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
IBIAS vdda vbn 10u
XD1 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD2 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD3 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD4 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD5 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD6 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD7 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
XD8 vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1

* ------------------------------------------------------------------------------
* Norton drive of XOUT
* ------------------------------------------------------------------------------
* The envelope is set in volts peak-to-peak and turned into the source current
* through the magnitude of 10 kohm parallel to 15.5 pF at 25 MHz (410.4 ohm).
.param fosc  = 25e6
.param wosc  = {6.283185307*fosc}
.param zmag  = {1/sqrt(1e-8 + wosc*wosc*15.5e-12*15.5e-12)}
.param vpplo = 0.3
.param vpphi = 1.1
.param tset  = 10u
.param tramp = 120u
.param thold = 5u
.param tdown = {tset + tramp + thold}
.param tstop = {tdown + tramp}
.func envelope(t) = t < tset ? vpplo
+                  : t < tset + tramp ? vpplo + (vpphi - vpplo)*(t - tset)/tramp
+                  : t < tdown ? vpphi
+                  : max(vpplo, vpphi - (vpphi - vpplo)*(t - tdown)/tramp)

* A second run crosses each threshold at 0.3 mV/us, as slowly as the search's
* own crossings, in a narrow window at each trip: AMP_LO's rise, AMP_HI's rise,
* AMP_HI's fall and AMP_LO's fall. Between the windows the envelope moves at
* 20 mV/us and then rests 5 us, so the ripple filters settle before the next
* window. The control block places the windows once the fast ramp has run.
.param slowrate = 300
.param moverate = 20e3
.param trest    = 5u
.param lolo  = 0.62
.param lohi  = 0.64
.param hilo  = 0.78
.param hihi  = 0.80
.param hftop = 0.79
.param hfbot = 0.77
.param lftop = 0.63
.param lfbot = 0.61
.param s0  = 10u
.param s1  = {s0 + (lohi - lolo)/slowrate}
.param s2  = {s1 + (hilo - lohi)/moverate}
.param s3  = {s2 + trest}
.param s4  = {s3 + (hihi - hilo)/slowrate}
.param s5  = {s4 + (hihi - hftop)/moverate}
.param s6  = {s5 + trest}
.param s7  = {s6 + (hftop - hfbot)/slowrate}
.param s8  = {s7 + (hfbot - lftop)/moverate}
.param s9  = {s8 + trest}
.func slow(t) = t < s0 ? lolo
+              : t < s1 ? lolo + slowrate*(t - s0)
+              : t < s2 ? lohi + moverate*(t - s1)
+              : t < s3 ? hilo
+              : t < s4 ? hilo + slowrate*(t - s3)
+              : t < s5 ? hihi - moverate*(t - s4)
+              : t < s6 ? hftop
+              : t < s7 ? hftop - slowrate*(t - s6)
+              : t < s8 ? hfbot - moverate*(t - s7)
+              : t < s9 ? lftop
+              : max(lfbot, lftop - slowrate*(t - s9))

VXDC  xdc 0 0.65
RX    xdc xout 10k
CX    xout 0 15.5p
VDRV  drive 0 1
VSLOW slowon 0 0
BX    0 xout I = (v(drive)*envelope(time) + v(slowon)*slow(time))/(2*zmag)*sin(wosc*time)
IAC   0 xout dc 0 ac 1

* ------------------------------------------------------------------------------
* Detector and comparators
* ------------------------------------------------------------------------------
XPK   vdda 0 vbn xout vpk vtl vth pkdet
XCMP  vdda vddd 0 vbn vpk vtl vth amp_lo amp_hi wincomp
CLO   amp_lo 0 5f
CHI   amp_hi 0 5f

.options method=gear

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Load on XOUT
* ------------------------------------------------------------------------------
save xout
ac lin 1 25meg 25meg
let yload = 1/v(xout)
let xout_load_ff = 1e15*(imag(yload)/(2*pi*25e6) - 15.5e-12)
print xout_load_ff
destroy all

* ------------------------------------------------------------------------------
* Amplitude ramp up and down
* ------------------------------------------------------------------------------
save xout vpk vtl vth amp_lo amp_hi i(vdda)
tran 1n 255u 0 1n

* A failed measure keeps the value it had, so each starts from -1.
let t_lo_rise = -1
let t_hi_rise = -1
let t_hi_fall = -1
let t_lo_fall = -1
meas tran t_lo_rise when v(amp_lo)=0.5 rise=1
meas tran t_hi_rise when v(amp_hi)=0.5 rise=1
meas tran t_hi_fall when v(amp_hi)=0.5 fall=1
meas tran t_lo_fall when v(amp_lo)=0.5 fall=1
let fast_ok = (t_lo_rise gt 0)*(t_hi_rise gt 0)*(t_hi_fall gt 0)*(t_lo_fall gt 0)

* The ramp gives the envelope of the unloaded source. The detector's load
* lowers it by about 1 %, so the trips are scaled by the XOUT swing measured
* at 0.7 Vpp on the way up.
let tcheck = 10u + 120u*(0.7 - 0.3)/0.8
let tcheck2 = tcheck + 0.2u
meas tran xout_pp_check pp v(xout) from=$&tcheck to=$&tcheck2
let envelope_error_pct = 100*(xout_pp_check/0.7 - 1)
print envelope_error_pct

let scale = xout_pp_check/0.7
let lo_trip_vpp = scale*(0.3 + 0.8*(t_lo_rise - 10u)/120u)
let hi_trip_vpp = scale*(0.3 + 0.8*(t_hi_rise - 10u)/120u)
let hi_fall_vpp = scale*(1.1 - 0.8*(t_hi_fall - 135u)/120u)
let lo_fall_vpp = scale*(1.1 - 0.8*(t_lo_fall - 135u)/120u)
let lo_hysteresis_pct = 100*(lo_trip_vpp/lo_fall_vpp - 1)
if fast_ok > 0
  print lo_trip_vpp hi_trip_vpp lo_fall_vpp hi_fall_vpp lo_hysteresis_pct
else
  echo "detector: a trip is missing on the fast ramp"
end

* incremental gain across the window, VPK against XOUT peak amplitude
let ta = 10u + 120u*(0.58 - 0.3)/0.8
let tb = 10u + 120u*(0.74 - 0.3)/0.8
let ta2 = ta + 0.4u
let tb2 = tb + 0.4u
meas tran vpk_a avg vpk from=$&ta to=$&ta2
meas tran vpk_b avg vpk from=$&tb to=$&tb2
let detector_gain = (vpk_b - vpk_a)/(0.08*scale)
print detector_gain

meas tran vpk_ripple pp vpk from=$&tcheck to=$&tcheck2
let ripple_mv = 1e3*vpk_ripple
print ripple_mv

meas tran ivdda avg i(vdda) from=0 to=255u
let ivdda_ua = -1e6*ivdda
print ivdda_ua

* ------------------------------------------------------------------------------
* Slow windows across both thresholds
* ------------------------------------------------------------------------------
* The ripple filters make the fast ramp's trips lag by 2 to 5 %, so the
* windows are placed from the hold node instead. Where VPK's crests first
* reach VTL (or VTH) on the way up, the mean of VPK over ten cycles and the
* detector gain give the level at which that mean equals the threshold. At
* 0.3 mV/us both rises lay within 0.6 mV of that level at VPK, and both falls
* 3.8 to 5.5 mV below it, at tt, ss_hot, ff_cold, ss_cold, ff_wcs_cold and
* ss_bcs_hot. Each window reaches about 1.5 mV beyond those bounds.
let tup = 10u + 120u
let eq_ok = fast_ok
let t_vtl_first = -1
let t_vth_first = -1
meas tran t_vtl_first when v(vpk)=v(vtl) rise=1 from=10u to=$&tup
meas tran t_vth_first when v(vpk)=v(vth) rise=1 from=10u to=$&tup
if t_vtl_first < 11u
  let eq_ok = 0
end
if t_vth_first < 11u
  let eq_ok = 0
end
let tl1 = t_vtl_first - 0.2u
let tl2 = t_vtl_first + 0.2u
let th1 = t_vth_first - 0.2u
let th2 = t_vth_first + 0.2u
meas tran vpk_at_vtl avg v(vpk) from=$&tl1 to=$&tl2
meas tran vtl_dc avg v(vtl) from=$&tl1 to=$&tl2
meas tran vpk_at_vth avg v(vpk) from=$&th1 to=$&th2
meas tran vth_dc avg v(vth) from=$&th1 to=$&th2
let mv_vpp = 2e-3/detector_gain
let lo_level = 0.3 + 0.8*(t_vtl_first - 10u)/120u + 1e3*(vtl_dc - vpk_at_vtl)*mv_vpp
let hi_level = 0.3 + 0.8*(t_vth_first - 10u)/120u + 1e3*(vth_dc - vpk_at_vth)*mv_vpp
let lolo  = lo_level - 2.0*mv_vpp
let lohi  = lo_level + 2.2*mv_vpp
let lftop = lo_level - 2.3*mv_vpp
let lfbot = lo_level - 7.0*mv_vpp
let hilo  = hi_level - 2.0*mv_vpp
let hihi  = hi_level + 2.2*mv_vpp
let hftop = hi_level - 2.3*mv_vpp
let hfbot = hi_level - 7.0*mv_vpp
let s1  = 10u + (lohi - lolo)/300
let s2  = s1 + (hilo - lohi)/20e3
let s3  = s2 + 5u
let s4  = s3 + (hihi - hilo)/300
let s5  = s4 + (hihi - hftop)/20e3
let s6  = s5 + 5u
let s7  = s6 + (hftop - hfbot)/300
let s8  = s7 + (hfbot - lftop)/20e3
let s9  = s8 + 5u
let s10 = s9 + (lftop - lfbot)/300
let slow_stop = s10 + 1u
let slow_rate_mv_us = scale*0.3
print slow_rate_mv_us
set scale = $&scale
set lo_trip_fast = $&lo_trip_vpp
set lo_fall_fast = $&lo_fall_vpp
set eq_ok = $&eq_ok
set lolo = $&lolo
set lohi = $&lohi
set lftop = $&lftop
set lfbot = $&lfbot
set hilo = $&hilo
set hihi = $&hihi
set hftop = $&hftop
set hfbot = $&hfbot
set s1 = $&s1
set s3 = $&s3
set s4 = $&s4
set s6 = $&s6
set s7 = $&s7
set s9 = $&s9
set s10 = $&s10
set slow_stop = $&slow_stop
destroy all
if $eq_ok = 0
  echo "detector: slow windows not placed, a fast trip or a crossing of VPK is missing"
else
  alterparam lolo = $lolo
  alterparam lohi = $lohi
  alterparam lftop = $lftop
  alterparam lfbot = $lfbot
  alterparam hilo = $hilo
  alterparam hihi = $hihi
  alterparam hftop = $hftop
  alterparam hfbot = $hfbot
  reset
  alter vdrv dc=0
  alter vslow dc=1
  save amp_lo amp_hi
  tran 1n $slow_stop 0 1n

* The step onto the first window's lower end can flick AMP_LO high for about
* a microsecond, so edges are counted from 10 us, where the first window
* starts (two each without chatter). A trip outside its own window means the
* window was misplaced, and that trip is not printed.
  let lo_on = (v(amp_lo) gt 0.5) * (time ge 10u)
  let hi_on = (v(amp_hi) gt 0.5) * (time ge 10u)
  let points = length(lo_on)
  let lo_steps = lo_on[1,points-1] - lo_on[0,points-2]
  let hi_steps = hi_on[1,points-1] - hi_on[0,points-2]
  let lo_edges_slow = mean(abs(lo_steps))*length(lo_steps)
  let hi_edges_slow = mean(abs(hi_steps))*length(hi_steps)
  print lo_edges_slow hi_edges_slow

  let t_slow_rise = -1
  let t_hi_slow_rise = -1
  let t_hi_slow_fall = -1
  let t_slow_fall = -1
  meas tran t_slow_rise when v(amp_lo)=0.5 rise=1 from=10u to=$s1
  meas tran t_hi_slow_rise when v(amp_hi)=0.5 rise=1 from=$s3 to=$s4
  meas tran t_hi_slow_fall when v(amp_hi)=0.5 fall=1 from=$s6 to=$s7
  meas tran t_slow_fall when v(amp_lo)=0.5 fall=1 from=$s9 to=$s10
  if t_slow_rise > 0
    if t_slow_fall > 0
      let lo_trip_slow_vpp = $scale*($lolo + 300*(t_slow_rise - 10u))
      let lo_fall_slow_vpp = $scale*($lftop - 300*(t_slow_fall - $s9))
      let lo_rise_shift_pct = 100*(lo_trip_slow_vpp/$lo_trip_fast - 1)
      let lo_fall_shift_pct = 100*(lo_fall_slow_vpp/$lo_fall_fast - 1)
      let lo_hysteresis_slow_pct = 100*(lo_trip_slow_vpp/lo_fall_slow_vpp - 1)
      print lo_trip_slow_vpp lo_fall_slow_vpp lo_rise_shift_pct lo_fall_shift_pct
      print lo_hysteresis_slow_pct
    else
      echo "detector: AMP_LO did not fall inside its slow window"
    end
  else
    echo "detector: AMP_LO did not rise inside its slow window"
  end
  if t_hi_slow_rise > 0
    if t_hi_slow_fall > 0
      let hi_trip_slow_vpp = $scale*($hilo + 300*(t_hi_slow_rise - $s3))
      let hi_fall_slow_vpp = $scale*($hftop - 300*(t_hi_slow_fall - $s6))
      let hi_hysteresis_slow_pct = 100*(hi_trip_slow_vpp/hi_fall_slow_vpp - 1)
      print hi_trip_slow_vpp hi_fall_slow_vpp hi_hysteresis_slow_pct
    else
      echo "detector: AMP_HI did not fall inside its slow window"
    end
  else
    echo "detector: AMP_HI did not rise inside its slow window"
  end
end

* ------------------------------------------------------------------------------
* Outputs without VDDA
* ------------------------------------------------------------------------------
destroy all
alter vslow dc=0
alter vdda dc=0
alter ibias dc=0
alter vxdc dc=0
alter vdrv dc=0
save amp_lo amp_hi
tran 10n 5u
meas tran amp_lo_unpowered max v(amp_lo) from=1u to=5u
meas tran amp_hi_unpowered max v(amp_hi) from=1u to=5u
.endc
.end
