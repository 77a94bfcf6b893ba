system: whole circuit with the calibration logic, first decision
* ==============================================================================
* system.sp -- transistor circuit, cited crystal and logic via d_cosim
* ==============================================================================
* The motional arm starts just above the window (about 0.75 Vpp at XOUT) and
* WAIT_SHORT is high, so the run ends after the first decision of the search.
.include bench/crystal.sp
.include design/nevtal.sp
.param vpre=2500

* ------------------------------------------------------------------------------
* Supplies, bias and logic inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vddd}
IBIAS  vdda ibias 10u
* A squared sine, not a pulse: each pulse corner is a breakpoint, where the
* integration restarts at first order and damps the crystal.
BCLK   clk_src 0 V = {0.5*vddd} * (1 + tanh(20 * sin(2 * pi * 1e6 * time)))
RCLK   clk_src cal_clk 500
VRST   rst_src 0 pwl(0 0 1u 0 1.01u {vddd})
RRST   rst_src rst_n 500
RWS    vddd wait_short 500
CCLKI  cal_clk 0 5f
CRSTI  rst_n 0 5f
CWSI   wait_short 0 5f

* ------------------------------------------------------------------------------
* IP, crystal and pads
* ------------------------------------------------------------------------------
XDUT   vdda vddd 0 ibias xin xout c0 c1 c2 c3 c4 amp_lo amp_hi clk nevtal
XXTAL  xin xout crystal vpre={vpre}
CPADI  xin  0 1p
CPADO  xout 0 1p
CCLK   clk 0 0.2p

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

.options method=trap
.control
set num_threads=1
save v.xxtal.vpre#branch xout clk amp_lo amp_hi in_window valid fail c0 c1 c2 c3 c4
tran 0.5n 37u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata system.dat v.xxtal.vpre#branch v(xout) v(clk) v(amp_lo) v(amp_hi) v(in_window) v(valid) v(fail) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
