core_devices: stack transconductance, output conductance and bypass at full code
* ==============================================================================
* core_devices.sp -- core device figures at full code, schematic only
* ==============================================================================
* Device probes name the schematic's instances, so this deck is run with
* --schematic only; extracted devices are renumbered.
.include design/nevtal.sp
.param code=31

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
IBIAS vdda ibias 10u

* ------------------------------------------------------------------------------
* Code pins through the logic's output resistance
* ------------------------------------------------------------------------------
VB0 b0s 0 {vddd*(floor(code/1)-2*floor(code/2))}
VB1 b1s 0 {vddd*(floor(code/2)-2*floor(code/4))}
VB2 b2s 0 {vddd*(floor(code/4)-2*floor(code/8))}
VB3 b3s 0 {vddd*(floor(code/8)-2*floor(code/16))}
VB4 b4s 0 {vddd*(floor(code/16)-2*floor(code/32))}
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
RB3 b3s b3 1k
RB4 b4s b4 1k

* ------------------------------------------------------------------------------
* IP without the motional arm
* ------------------------------------------------------------------------------
XDUT  vdda vddd 0 ibias xin xout b0 b1 b2 b3 b4 amp_lo amp_hi clk nevtal
CPADI xin  0 1p
CPADO xout 0 1p
C0    xin xout 3p
CCLK  clk 0 0.2p
CLO   amp_lo 0 5f
CHI   amp_hi 0 5f

* Test current into the PMOS source node
IVP   0 xdut.xcore.vp dc 0 ac 1

.control
set num_threads=1
save xin xout xdut.xcore.vp xdut.idac xdut.vbn
op
let gm_p = @n.xdut.xcore.xmp.nsg13_hv_pmos[gm]
let gm_sum = gm_p + @n.xdut.xcore.xmn.nsg13_hv_nmos[gm]
let gds_stack = @n.xdut.xcore.xmp.nsg13_hv_pmos[gds] + @n.xdut.xcore.xmn.nsg13_hv_nmos[gds] + @n.xdut.xcore.xms1.nsg13_hv_pmos[gds]*4
let gm_ms = gm_sum * 1000
let gout_ms = gds_stack * 1000
let gm_over_gds = gm_sum / gds_stack
set gmp = $&gm_p
echo "gm_ms = $&gm_ms"
echo "gout_ms = $&gout_ms"
echo "gm_over_gds = $&gm_over_gds"
print v(xin) v(xout) v(xdut.xcore.vp) v(xdut.vbn) v(xdut.idac)

* bypass impedance against 1/gm of the PMOS
ac lin 1 25e6 25e6
let bypass_ratio = mag(v(xdut.xcore.vp)) * $gmp
echo "bypass_over_inv_gmp = $&bypass_ratio"
.endc
.end
