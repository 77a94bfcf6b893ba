* ==============================================================================
* clkbuf.sp -- AC-coupled self-biased clock squarer
* ==============================================================================
.subckt clkbuf VDDD VSS XOUT CLK

* ------------------------------------------------------------------------------
* Coupling and self-bias
* ------------------------------------------------------------------------------
* About 680 kohm holds in at the stage's trip point. Its noise current is
* small beside the stage's own at 25 MHz, and the loop settles in about 1 us.
* The coupling capacitor is about three times the stage's input and Miller
* capacitance, so the stage sees at least 0.73 of XOUT at every corner and
* its own noise, referred to XOUT, stays below the core's.
* The bottom plate is on XOUT, which the core holds with 16 pF, and the top
* plate on in, so the plate's substrate capacitance stays off the input.
XCC  in     XOUT cap_cmim w=42u l=42u                    ; 2.65 pF, top plate first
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
XMS  vs     vg   VDDD VDDD sg13_lv_pmos w=40u l=0.5u ng=4 ; 1 to 20, wide for little drop at ss_cold

* Reference filter
* The source copies the reference leg's noise twentyfold into vs, where it was
* the largest part of the buffer's jitter. 200 kohm and 12 pF put the corner
* near 70 kHz, far below 25 MHz, and cost no current.
XRFL vref   vg   VSS  rhigh w=0.5u l=68u                 ; 200 kohm
XCFL VDDD   vg   VDDD VDDD sg13_lv_pmos w=40u l=40u ng=2  ; 12 pF gate capacitance, channel inverted

* Bypass below a quarter of 1/gm of the PMOS at 25 MHz, so both devices act
XCB  VSS    vs   VSS  VSS  sg13_lv_nmos w=160u l=20u ng=2 ; 40 pF gate capacitance in two fingers

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XMN1 stage1 in   VSS  VSS  sg13_lv_nmos w=24u  l=0.13u ng=2 ; weak inversion, 1.9 mS at ss_cold on little gate area
XMP1 stage1 in   vs   vs   sg13_lv_pmos w=72u  l=0.13u ng=6 ; N to P 1 to 3, trip near mid-swing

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
XMP4 CLK    stage3 VDDD VDDD sg13_lv_pmos w=9u   l=0.13u ng=2
.ends clkbuf
