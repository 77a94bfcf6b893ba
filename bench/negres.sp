negres: small-signal negative resistance of the core at full code
* ==============================================================================
* negres.sp -- core negative resistance at 25 MHz, motional arm removed
* ==============================================================================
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

* Injection: a positive current leaves xout and enters xin
IINJ  xout xin dc 0 ac 1

.control
set num_threads=1
save xin xout vddd vdda#branch xdut.idac xdut.vbn
op
let logic_high = v(vddd)
set logic_high = $&logic_high
print v(xin) v(xout) v(xdut.vbn) v(xdut.idac)

* negative resistance across the crystal pins
ac lin 1 25e6 25e6
let rneg = -real(v(xin) - v(xout))
echo "rneg_ohm = $&rneg"

* DAC steps at the major carries, from the analog supply current
foreach c 0 1 3 4 7 8 15 16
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
  let supply = -i(vdda)
  set supply_$c = $&supply
end
let lsb = $supply_1 - $supply_0
let step_min = $supply_4 - $supply_3
let step = $supply_8 - $supply_7
if step < step_min
  let step_min = step
end
let step = $supply_16 - $supply_15
if step < step_min
  let step_min = step
end
let lsb_ua = lsb * 1e6
let min_step_lsb = step_min / lsb
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_min_step_lsb = $&min_step_lsb"
.endc
.end
