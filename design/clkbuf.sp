* ==============================================================================
* clkbuf.sp -- AC-coupled self-biased clock squarer
* ==============================================================================
.subckt clkbuf VDDD VSS XOUT CLK

* ------------------------------------------------------------------------------
* Coupling and self-bias
* ------------------------------------------------------------------------------
* About 680 kohm holds in at the stage's trip point. Its noise current is
* small beside the stage's own at 25 MHz, and the loop settles in about 1 us.
XCC  XOUT   in  cap_cmim w=25.8u l=25.8u                 ; 1 pF
XRF  stage1 in  VSS rhigh w=0.5u l=170u                  ; 680 kohm

* ------------------------------------------------------------------------------
* Current limit for the input stage
* ------------------------------------------------------------------------------
* A plain self-biased inverter sized for 2 mS at ss_cold draws about 0.5 mA
* at tt. The PMOS source caps the stage near 90 uA instead, and at ss_cold it
* drops into triode, so the stage runs as a plain inverter there. The
* reference current rises with temperature through the rhigh coefficient,
* which holds gm at ss_hot.
XRR  vref   VSS  VSS  rhigh w=1u l=100u                  ; 5 uA at tt
XMR  vref   vref VDDD VDDD sg13_lv_pmos w=2u  l=0.5u
XMS  vs     vref VDDD VDDD sg13_lv_pmos w=40u l=0.5u ng=20 ; 1 to 20, wide for little drop at ss_cold
* Bypass below a quarter of 1/gm of the PMOS at 25 MHz, so both devices act
XCB  VSS    vs   VSS  VSS  sg13_lv_nmos w=20u l=20u m=4   ; 20 pF gate capacitance

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XMN1 stage1 in   VSS  VSS  sg13_lv_nmos w=40u  l=0.13u ng=16 ; weak inversion, 2 mS at ss_cold
XMP1 stage1 in   vs   vs   sg13_lv_pmos w=120u l=0.13u ng=48 ; N to P 1 to 3, trip near mid-swing

* ------------------------------------------------------------------------------
* Restoring stages and driver
* ------------------------------------------------------------------------------
* stage1 only reaches vs, so the second stage is kept small to limit the
* leakage of its PMOS while stage1 is high.
XMN2 stage2 stage1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP2 stage2 stage1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u
XMN3 stage3 stage2 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMP3 stage3 stage2 VDDD VDDD sg13_lv_pmos w=3u   l=0.13u
XMN4 CLK    stage3 VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=2 ; 0.2 pF in under 0.3 ns
XMP4 CLK    stage3 VDDD VDDD sg13_lv_pmos w=9u   l=0.13u ng=4
.ends clkbuf
