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
XMD  IDAC IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2
XMS1 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2
XMS2 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2
XMS3 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2
XMS4 VP   IDAC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2

* ------------------------------------------------------------------------------
* Push-pull stack
* ------------------------------------------------------------------------------
* Near weak inversion at 155 uA: the pair gives 4.8 mS at ss_hot and 5.5 mS at
* tt. The PMOS is twice as wide so both transconductances are close, which
* halves the input-referred noise power. Minimum L for the least Cgd across
* the crystal.
XMN  XOUT XIN VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMP  XOUT XIN VP  VP  sg13_hv_pmos w=800u l=0.4u  ng=80

* ------------------------------------------------------------------------------
* Bypass at the PMOS source, about 60 pF
* ------------------------------------------------------------------------------
* 100 ohm at 25 MHz, a quarter of 1/gm of the PMOS. Thick-oxide MOS (27 pF)
* is placed under four MIM plates (33 pF) on the same area.
XCM  VSS  VP  VSS VSS sg13_hv_nmos w=100u l=10u ng=10 m=22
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

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
CWVP VP   VSS 50f
CWID IDAC VSS 20f
.ends xo_core
