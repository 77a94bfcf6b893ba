* ==============================================================================
* xo_core.sp -- complementary current-reuse Pierce amplifier
* ==============================================================================
.subckt xo_core VDDA VSS XIN XOUT IDAC

* ------------------------------------------------------------------------------
* Current mirror, 1 to 4
* ------------------------------------------------------------------------------
* The DAC sinks up to 38.75 uA from the diode. L = 2 um keeps the source's gds
* near 2 uS, and W sets VSG about 1.2 V at 155 uA so 0.5 V of VSD holds it in
* saturation at ss_cold, where the stack takes 2.2 V of the 2.97 V rail.
* One finger each, drawn S S D S S in a row about the diode.
XMD  IDAC IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
XMS1 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
XMS2 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
XMS3 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1
XMS4 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1

* ------------------------------------------------------------------------------
* Push-pull stack
* ------------------------------------------------------------------------------
* Near weak inversion at 155 uA: the pair gives 4.8 mS at ss_hot and 5.5 mS at
* tt. The PMOS is twice as wide so both transconductances are close, which
* halves the input-referred noise power. Minimum L for the least Cgd across
* the crystal. Fingers of 33.5 um keep every point of the diffusion within
* 20 um of a tie (LU.a, LU.b), and their gate resistance is still small
* against 1/gm at 25 MHz.
XMN  XOUT XIN VSS VSS sg13_hv_nmos w=402u l=0.45u ng=12
XMP  XOUT XIN VP  VP  sg13_hv_pmos w=804u l=0.4u  ng=24

* ------------------------------------------------------------------------------
* Bypass at the PMOS source, about 120 pF
* ------------------------------------------------------------------------------
* About 50 ohm at 25 MHz, a sixth of 1/gm of the PMOS. Thick-oxide MOS in
* inversion (4.3 fF/um2, 85 pF) is placed under four MIM plates (33 pF) on
* the same area. Four rows of five 34 um by 29 um fingers keep the ties within
* 20 um. PSP does not simulate the channel's distributed resistance, which
* puts roughly 20 ohm in series with the MOS part at 25 MHz.
XCM  VSS  VP  VSS VSS sg13_hv_nmos w=680u l=29u ng=20
XCB1 VP   VSS cap_cmim w=74u l=74u
XCB2 VP   VSS cap_cmim w=74u l=74u
XCB3 VP   VSS cap_cmim w=74u l=74u
XCB4 VP   VSS cap_cmim w=74u l=74u

* ------------------------------------------------------------------------------
* Self-bias feedback, 200 kohm
* ------------------------------------------------------------------------------
* Sets XIN to the stack's trip point. Under large swing the stack clips and
* its loop gain collapses, so XIN follows its new average only through this
* resistor and the 17 pF pin (3.4 us here, 17 us at 1 Mohm). 200 kohm still
* costs under 2 ohm of negative resistance and its noise is far below the core's.
XRF  XOUT XIN VSS rhigh w=0.5u l=68u b=0
.ends xo_core
