idac_steps -- DAC output-current steps at the major carries
* ==============================================================================
* idac_steps.sp -- DAC steps into the core's mirror diode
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
* Code pins through the logic's output resistance
* ------------------------------------------------------------------------------
VB0 b0s 0 0
VB1 b1s 0 0
VB2 b2s 0 0
VB3 b3s 0 0
VB4 b4s 0 0
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
RB3 b3s b3 1k
RB4 b4s b4 1k

* ------------------------------------------------------------------------------
* DAC into the core's mirror diode
* ------------------------------------------------------------------------------
XDAC   vbn b0 b1 b2 b3 b4 idac 0 idac
VSENSE mirror idac 0
XMD    mirror mirror vdda vdda sg13_hv_pmos w=10u l=2u ng=2

.control
set num_threads=1
save vsense#branch idac vddd
op
let logic_high = v(vddd)
set logic_high = $&logic_high

* ------------------------------------------------------------------------------
* Output current at each code of interest
* ------------------------------------------------------------------------------
foreach c 0 1 3 4 7 8 15 16 31
  let bit0 = {$c} - 2*floor({$c}/2)
  let bit1 = floor({$c}/2) - 2*floor({$c}/4)
  let bit2 = floor({$c}/4) - 2*floor({$c}/8)
  let bit3 = floor({$c}/8) - 2*floor({$c}/16)
  let bit4 = floor({$c}/16)
  let level = bit0 * $logic_high
  alter @vb0[dc] = $&level
  let level = bit1 * $logic_high
  alter @vb1[dc] = $&level
  let level = bit2 * $logic_high
  alter @vb2[dc] = $&level
  let level = bit3 * $logic_high
  alter @vb3[dc] = $&level
  let level = bit4 * $logic_high
  alter @vb4[dc] = $&level
  op
  let current = i(vsense)
  set current_$c = $&current
  let node = v(idac)
  set node_$c = $&node
end

* ------------------------------------------------------------------------------
* Steps against the mean LSB of the full range
* ------------------------------------------------------------------------------
let lsb = ($current_31 - $current_0) / 31
let step_min = $current_1 - $current_0
let step = $current_4 - $current_3
if step < step_min
  let step_min = step
end
let step = $current_8 - $current_7
if step < step_min
  let step_min = step
end
let step = $current_16 - $current_15
if step < step_min
  let step_min = step
end
let lsb_ua = lsb * 1e6
let full_ua = ($current_31 - $current_0) * 1e6
let min_step_lsb = step_min / lsb
let idac_full_v = $node_31
echo "lsb_ua = $&lsb_ua"
echo "full_ua = $&full_ua"
echo "idac_full_v = $&idac_full_v"
echo "min_step_lsb = $&min_step_lsb"
.endc
.end
