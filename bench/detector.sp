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

VXDC  xdc 0 0.65
RX    xdc xout 10k
CX    xout 0 15.5p
VDRV  drive 0 1
BX    0 xout I = v(drive)*envelope(time)/(2*zmag)*sin(wosc*time)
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
* Outputs without VDDA
* ------------------------------------------------------------------------------
destroy all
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
