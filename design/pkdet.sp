* ==============================================================================
* pkdet.sp -- AC-coupled peak detector with threshold replicas
* ==============================================================================
.subckt pkdet VDDA VSS VBN XOUT VPK VTL VTH

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
* One width throughout, so the tap ratios hold over the rhigh corners and the
* thresholds follow VDDA. About 1.6 Mohm, 2 uA at 3.3 V.
XRB   TAP0 VSS  VSS rhigh w=0.5u l=430u          ; peak bias tap, 0.78 VDDA
XRL   TAPL TAP0 VSS rhigh w=0.5u l=38.1u         ; lower threshold step
XRH   TAPH TAPL VSS rhigh w=0.5u l=11.7u         ; upper minus lower step
XRT   VDDA TAPH VSS rhigh w=0.5u l=70.2u

* ------------------------------------------------------------------------------
* Coupling and gate bias
* ------------------------------------------------------------------------------
* The follower gate carries about 90 fF, so 1.5 pF keeps the coupling at 0.94
* while XOUT sees under 0.1 pF in series. With 1 pF the detector's slope fell
* to 0.698 at ss_hot.
XCC   GATE XOUT cap_cmim w=32u l=32u             ; 1.5 pF, top plate on GATE
XRG1  TAP0 GBIAS VSS rhigh w=0.5u l=84u          ; 500 kohm in two pieces
XRG2  GBIAS GATE VSS rhigh w=0.5u l=84u          ; 0.5 us with the gate cap

* ------------------------------------------------------------------------------
* Peak follower
* ------------------------------------------------------------------------------
* A wide follower stays near weak inversion at the crest, so VPK tracks the
* peak with the follower's 1/n and little shortfall.
XMF   VDDA GATE VPK VSS sg13_hv_nmos w=24u l=3u  ; 72 um2 for matching
XCH   VPK VSS cap_cmim w=36.5u l=36.5u           ; 2 pF hold
XMFS  VPK VBN VSS VSS sg13_hv_nmos w=4u l=64u    ; 90 nA, 45 mV/us droop, 256 um2

* ------------------------------------------------------------------------------
* Threshold replicas
* ------------------------------------------------------------------------------
XML   VDDA TAPL VTL VSS sg13_hv_nmos w=24u l=3u  ; same as peak follower
XMLS  VTL VBN VSS VSS sg13_hv_nmos w=4u l=64u    ; same sink as VPK
XMH   VDDA TAPH VTH VSS sg13_hv_nmos w=24u l=3u
XMHS  VTH VBN VSS VSS sg13_hv_nmos w=4u l=64u
.ends pkdet
