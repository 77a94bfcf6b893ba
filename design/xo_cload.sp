* ==============================================================================
* xo_cload.sp -- crystal load capacitors, XIN and XOUT to ground
* ==============================================================================
* 98.3 um square is 14.5 pF at 1.5 fF/um2. With the 1 pF pad and the core,
* detector and buffer inputs each pin carries about 16 pF.
.subckt xo_cload XIN XOUT VSS
XCIN  XIN  VSS cap_cmim w=98.3u l=98.3u
XCOUT XOUT VSS cap_cmim w=98.3u l=98.3u
.ends xo_cload
