startup: core bias and buffer self-bias after the supplies ramp
* ==============================================================================
* startup.sp -- power-up settling at full code, and VDDA after VDDD
* ==============================================================================
* Motional arm removed and C0 kept, so nothing oscillates and the settling
* seen is the bias alone. The second run holds VDDA off for 50 us after VDDD
* and watches AMP_LO until 20 us after VDDA has ramped.
.include design/nevtal.sp
.param vdda_delay=0 stop=1.5m

* ------------------------------------------------------------------------------
* Supplies ramped in 10 us
* ------------------------------------------------------------------------------
VDDA   vdda 0 pwl(0 0 {vdda_delay} 0 {vdda_delay+10u} {vdd})
VDDD   vddd 0 pwl(0 0 10u {vddd})
BIBIAS vdda ibias I = 10u * min(max(v(vdda)/1.0, 0), 1)

* full code from the logic on VDDD
RC0 vddd c0 500
RC1 vddd c1 500
RC2 vddd c2 500
RC3 vddd c3 500
RC4 vddd c4 500

* ------------------------------------------------------------------------------
* IP, pads and loads
* ------------------------------------------------------------------------------
XDUT   vdda vddd 0 ibias xin xout c0 c1 c2 c3 c4 amp_lo amp_hi clk nevtal
CPADI  xin  0 1p
CPADO  xout 0 1p
C0     xin xout 3p
CCLK   clk 0 0.2p
CLO    amp_lo 0 5f
CHI    amp_hi 0 5f

.control
set num_threads=1
save xdut.xcore.vp xdut.xbuf.in amp_lo

* both rails together
tran 50n 1.5m 0 1u
meas tran vp_final find v(xdut.xcore.vp) at=1.5m
meas tran in_final find v(xdut.xbuf.in) at=1.5m
let vp_error = abs(v(xdut.xcore.vp) / vp_final - 1)
let in_error = abs(v(xdut.xbuf.in) - in_final)
meas tran core_s when vp_error=0.01 fall=last
meas tran buffer_s when in_error=0.01 fall=last
let core_us = core_s * 1e6
let buffer_us = buffer_s * 1e6
echo "core_us = $&core_us"
echo "buffer_us = $&buffer_us"
echo "vp_final = $&vp_final"

* VDDA 50 us after VDDD
alterparam vdda_delay=50u
reset
tran 50n 80u 0 0.2u
meas tran amp_lo_unpowered_v max v(amp_lo) from=10u to=80u
echo "amp_lo_unpowered_v = $&amp_lo_unpowered_v"
.endc
.end
