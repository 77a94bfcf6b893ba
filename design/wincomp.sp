* ==============================================================================
* wincomp.sp -- two-threshold amplitude comparator, outputs on VDDD
* ==============================================================================
.subckt wincomp VDDA VDDD VSS VBN VPK VTL VTH AMP_LO AMP_HI

* ------------------------------------------------------------------------------
* Mirror pull-ups
* ------------------------------------------------------------------------------
* Both sides of each mirror get the same small pull-up, so with the pair off
* (inputs near 0 V while VDDA ramps) the first-stage output rests high and the
* gain stage stays off. Equal currents on the diode and output sides cancel,
* so the trips do not move.
XPS   PREF VBN VSS VSS sg13_hv_nmos w=1u l=32u    ; about 40 nA
XPD   PREF PREF VDDA VDDA sg13_hv_pmos w=1u l=8u  ; weak inversion, 8 um2 for matching
XPL1  LDIO PREF VDDA VDDA sg13_hv_pmos w=1u l=8u
XPL2  OUTL1 PREF VDDA VDDA sg13_hv_pmos w=1u l=8u
XPH1  HDIO PREF VDDA VDDA sg13_hv_pmos w=1u l=8u
XPH2  OUTH1 PREF VDDA VDDA sg13_hv_pmos w=1u l=8u

* ------------------------------------------------------------------------------
* Power-up blanking
* ------------------------------------------------------------------------------
* A fast VDDA ramp outruns the pull-ups and leaves the first-stage outputs near
* 0.3 VDDA, and at power-up VPK overshoots the thresholds for about 10 us. So
* BLANK is held near VSS by its capacitor while VDDA rises and then charged by
* about 20 nA, and until it is within a threshold of VDDA the two clamps hold
* the first-stage outputs at VDDA, about 50 us.
XPB   BLANK PREF VDDA VDDA sg13_hv_pmos w=1u l=16u  ; about 20 nA
XCB   BLANK VSS cap_cmim w=18.4u l=18.4u            ; 0.5 pF
XBL   OUTL1 BLANK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u  ; small drain on the slow node
XBH   OUTH1 BLANK VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Ripple filters
* ------------------------------------------------------------------------------
* The hold node carries about 4 mV pp of 25 MHz ripple, twice the hysteresis.
* 1 Mohm and 1 pF (160 kHz) take it down about 150 times for about 1 us of
* lag. The three filters are alike, so their lag and the rhigh spread (0.6 to
* 1.45 Mohm over the corners and -40 to 105 C) move VPK and both thresholds
* together. No current flows through them, so the spread moves no trip.
XRFP  VPK VPKF VSS rhigh w=0.5u l=308u           ; 1.0 Mohm at 27 C
XCFP  VPKF VSS cap_cmim w=25.8u l=25.8u          ; 1.0 pF
XRFL  VTL VTLF VSS rhigh w=0.5u l=308u
XCFL  VTLF VSS cap_cmim w=25.8u l=25.8u
XRFH  VTH VTHF VSS rhigh w=0.5u l=308u
XCFH  VTHF VSS cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Lower threshold: input stage
* ------------------------------------------------------------------------------
* The threshold sits on the diode side, so OUTL1 is low while VPK is above VTL.
XLT   LTAIL VBN VSS VSS sg13_hv_nmos w=2u l=2u   ; one unit, 1.25 uA tail
XL1   LDIO VTLF LTAIL VSS sg13_hv_nmos w=20u l=10u  ; 200 um2 for matching
XL2   OUTL1 VPKF LTAIL VSS sg13_hv_nmos w=20u l=10u
XL3   LDIO LDIO VDDA VDDA sg13_hv_pmos w=4u l=10u  ; low gm against the pair
XL4   OUTL1 LDIO VDDA VDDA sg13_hv_pmos w=4u l=10u

* ------------------------------------------------------------------------------
* Lower threshold: hysteresis
* ------------------------------------------------------------------------------
* While AMP_LO is low, about 25 nA more on the diode side raises the trip by
* about 2 mV at VPK. The current is steered to VDDA while AMP_LO is high, so
* the long sink never drops out and never pulls charge from LDIO as it
* switches.
XLHS  LHYS VBN VSS VSS sg13_hv_nmos w=1u l=64u    ; about 25 nA
XLHW  LDIO LOUT2 LHYS VSS sg13_hv_nmos w=1u l=0.45u  ; on while AMP_LO is low
XLHD  VDDA LOUT3 LHYS VSS sg13_hv_nmos w=1u l=0.45u  ; on while AMP_LO is high

* ------------------------------------------------------------------------------
* Lower threshold: gain stage and crossing to VDDD
* ------------------------------------------------------------------------------
* LOUT2 never exceeds VDDD: the hv NMOS only pulls it down and the lv PMOS
* only pulls it up to VDDD. Without VDDA the NMOS is off and AMP_LO is low.
* Near a trip on a slow ramp LOUT2 crosses the inverter slowly, and the kick
* of the switching stages can swing OUTL2 back by some 35 mV. Once AMP_LO
* has fallen the keeper holds LOUT2 high, so XL7 must then sink several uA,
* about 70 mV more on OUTL2, before AMP_LO can rise again. Referred to VPK
* that is a few uV.
XL5   OUTL2 OUTL1 VDDA VDDA sg13_hv_pmos w=1u l=1u
XL6   OUTL2 VBN VSS VSS sg13_hv_nmos w=2u l=2u   ; one unit load
XL7   LOUT2 OUTL2 VSS VSS sg13_hv_nmos w=1u l=0.45u  ; takes the VDDD-side node
XL8   LOUT2 VSS VDDD VDDD sg13_lv_pmos w=0.15u l=8u  ; weak pull-up, about 0.3 uA
XLK   LOUT2 LOUT3 VDDD VDDD sg13_lv_pmos w=0.15u l=1u  ; keeper, 3 to 11 uA
XL9   LOUT3 LOUT2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ; slow input, long L
XL10  LOUT3 LOUT2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u
XL11  LOUT4 LOUT3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL12  LOUT4 LOUT3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XL13  AMP_LO LOUT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL14  AMP_LO LOUT4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Upper threshold: input stage
* ------------------------------------------------------------------------------
XHT   HTAIL VBN VSS VSS sg13_hv_nmos w=2u l=2u
XH1   HDIO VTHF HTAIL VSS sg13_hv_nmos w=20u l=10u
XH2   OUTH1 VPKF HTAIL VSS sg13_hv_nmos w=20u l=10u
XH3   HDIO HDIO VDDA VDDA sg13_hv_pmos w=4u l=10u
XH4   OUTH1 HDIO VDDA VDDA sg13_hv_pmos w=4u l=10u

* ------------------------------------------------------------------------------
* Upper threshold: hysteresis
* ------------------------------------------------------------------------------
XHHS  HHYS VBN VSS VSS sg13_hv_nmos w=1u l=64u
XHHW  HDIO HOUT2 HHYS VSS sg13_hv_nmos w=1u l=0.45u
XHHD  VDDA HOUT3 HHYS VSS sg13_hv_nmos w=1u l=0.45u

* ------------------------------------------------------------------------------
* Upper threshold: gain stage and crossing to VDDD
* ------------------------------------------------------------------------------
XH5   OUTH2 OUTH1 VDDA VDDA sg13_hv_pmos w=1u l=1u
XH6   OUTH2 VBN VSS VSS sg13_hv_nmos w=2u l=2u
XH7   HOUT2 OUTH2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XH8   HOUT2 VSS VDDD VDDD sg13_lv_pmos w=0.15u l=8u
XHK   HOUT2 HOUT3 VDDD VDDD sg13_lv_pmos w=0.15u l=1u
XH9   HOUT3 HOUT2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XH10  HOUT3 HOUT2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u
XH11  HOUT4 HOUT3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XH12  HOUT4 HOUT3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XH13  AMP_HI HOUT4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XH14  AMP_HI HOUT4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
.ends wincomp
