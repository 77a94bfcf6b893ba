startup_noise: whole circuit from circuit noise to the first decision
* ==============================================================================
* startup_noise.sp -- start-up from circuit noise, transistors and logic
* ==============================================================================
* The motional arm starts at rest (vpre = 0). The only seed of the oscillation
* is the noise current in noise.pwl, which bench/startup_noise.py writes into
* the run folder, sized from .noise, before it runs this deck.
.include bench/crystal.sp
.include design/nevtal.sp
.param stop=3.5m

* ------------------------------------------------------------------------------
* Supplies ramped in 10 us, bias and logic inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 pwl(0 0 10u {vdd})
VDDD   vddd 0 pwl(0 0 10u {vddd})
BIBIAS vdda ibias I = 10u * min(max(v(vdda) / 1.0, 0), 1)

* A PULSE source puts four breakpoints into every clock period, and ngspice
* takes one backward-Euler step after each, which damps the crystal by about
* 1 % of the growth rate. This clock has the same edges and no breakpoints.
BCLK   clk_src 0 V = {vddd} * (time > 0.5u ? min(max(min(
+      ((time - 0.5u) - 1u * floor((time - 0.5u) / 1u)) / 10n,
+      (510n - ((time - 0.5u) - 1u * floor((time - 0.5u) / 1u))) / 10n),
+      0), 1) : 0)
RCLK   clk_src cal_clk 500
VRST   rst_src 0 pwl(0 0 12u 0 12.01u {vddd})
RRST   rst_src rst_n 500
RWS    vddd wait_short 500
CCLKI  cal_clk 0 5f
CRSTI  rst_n 0 5f
CWSI   wait_short 0 5f

* ------------------------------------------------------------------------------
* IP, crystal and pads
* ------------------------------------------------------------------------------
XDUT   vdda vddd 0 ibias xin xout c0 c1 c2 c3 c4 amp_lo amp_hi clk nevtal
XXTAL  xin xout crystal
CPADI  xin  0 1p
CPADO  xout 0 1p
CCLK   clk 0 0.2p

* ------------------------------------------------------------------------------
* Circuit noise on the crystal's pins
* ------------------------------------------------------------------------------
* An I source with PWL would add a breakpoint, and so a damping Euler step, at
* every sample. filesource interpolates the same samples without breakpoints.
ANOISE [%id(xout xin)] noise_samples
.model noise_samples filesource (file="noise.pwl" amploffset=[0] amplscale=[1]
+      timeoffset=0 timescale=1 timerelative=false amplstep=false)

* ------------------------------------------------------------------------------
* Calibration logic through d_cosim
* ------------------------------------------------------------------------------
* Equal bridge thresholds: an input between two thresholds would reach the
* logic as unknown, and Icarus counts 0-x-1 as two clock edges.
AIN  [amp_hi amp_lo wait_short rst_n cal_clk] [d_hi d_lo d_ws d_rst d_clk] to_digital
ACAL [d_hi d_lo d_ws d_rst d_clk] [d_win d_fail d_valid d_c4 d_c3 d_c2 d_c1 d_c0] cal
AOUT [d_win d_fail d_valid d_c4 d_c3 d_c2 d_c1 d_c0]
+    [in_window fail valid l4 l3 l2 l1 l0] to_analog
.model to_digital adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nevtal_cal.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n

* logic output resistance into the DAC switches
RC0 l0 c0 500
RC1 l1 c1 500
RC2 l2 c2 500
RC3 l3 c3 500
RC4 l4 c4 500

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* Trapezoidal integration keeps the crystal's Q of 42,500; gear would damp it.
* Output is interpolated to 1 ns (40 points a period) and goes to the raw file
* as the run proceeds.
.options method=trap interp
.save i(v.xxtal.vpre) v(xout) v(amp_lo) v(amp_hi) v(fail)
+     v(c0) v(c1) v(c2) v(c3) v(c4) v(xdut.vpk) v(xdut.vtl)
.tran 1n {stop} 0 0.5n
.control
set num_threads=1
.endc
.end
