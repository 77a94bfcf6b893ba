* ==============================================================================
* xout_core.sp -- the core as the buffer's XOUT termination, for buffer benches
* ==============================================================================
* The core runs at the typical frozen code (12) from a bench current in place
* of the DAC: 1.25 uA a unit into its 1 to 4 mirror. With its load
* capacitors, the 1 pF pads and C0 it sets the DC level and the output
* impedance that the buffer sees on XOUT. Needs the corner's vdd.
.param code = 12
VDDA  vdda 0    {vdd}
IDACB idac 0    {code*1.25u}
XCORE vdda 0 XIN XOUT idac xo_core
XLOAD XIN XOUT 0 xo_cload
CPADI XIN  0    1p
CPADO XOUT 0    1p
C0    XIN  XOUT 3p
