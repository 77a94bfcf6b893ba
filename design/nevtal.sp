* ==============================================================================
* nevtal.sp -- Nevtal analog top level, code pins from the logic
* ==============================================================================
* Every bench that needs the whole analog path instantiates this subcircuit,
* so the wiring between the blocks is the one that is signed off.
.subckt nevtal VDDA VDDD VSS IBIAS XIN XOUT CODE0 CODE1 CODE2 CODE3 CODE4
+ AMP_LO AMP_HI CLK

* ------------------------------------------------------------------------------
* Bias and DAC
* ------------------------------------------------------------------------------
XBIAS  VDDA IBIAS VBN VSS bias
XDAC   VBN CODE0 CODE1 CODE2 CODE3 CODE4 IDAC VSS idac

* ------------------------------------------------------------------------------
* Core and load capacitors
* ------------------------------------------------------------------------------
XCORE  VDDA VSS XIN XOUT IDAC xo_core
XLOAD  XIN XOUT VSS xo_cload

* ------------------------------------------------------------------------------
* Amplitude sensing
* ------------------------------------------------------------------------------
XPK    VDDA VSS VBN XOUT VPK VTL VTH pkdet
XCMP   VDDA VDDD VSS VBN VPK VTL VTH AMP_LO AMP_HI wincomp

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
XBUF   VDDD VSS XOUT CLK clkbuf

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
* Until the blocks are drawn: about 0.2 fF/um over the expected run lengths.
CWXI   XIN  VSS 40f
CWXO   XOUT VSS 60f
CWXX   XIN  XOUT 5f
CWVB   VBN  VSS 40f
CWID   IDAC VSS 30f
CWC0   CODE0 VSS 10f
CWC1   CODE1 VSS 10f
CWC2   CODE2 VSS 10f
CWC3   CODE3 VSS 10f
CWC4   CODE4 VSS 10f
CWAL   AMP_LO VSS 10f
CWAH   AMP_HI VSS 10f
.ends nevtal
