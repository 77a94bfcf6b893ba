* ==============================================================================
* crystal.sp -- 25 MHz fundamental crystal, Butterworth-Van Dyke
* ==============================================================================
* Class values of the Nevtal architecture, section 2: 8 pF load as for
* Kyocera's CX2520SB (specification table); C0 and C1 from Abracon's Quartz
* Crystal Test Report, ABM8-Series Crystal parameters & Spice Model, scaled to
* 25 MHz and rounded to the worst case. R1 and C0 are the worst-case values.
*
*   fL = 25.000 MHz at CL = 8 pF
*   fs = fL / (1 + C1 / (2 (C0 + CL))) = 24.99659 MHz
*   L1 = 1 / ((2 pi fs)^2 C1)          = 13.513 mH
*
* VPRE holds vpre across the motional capacitor through the operating point
* and steps to zero in 10 ns, so the arm starts ringing at a chosen amplitude
* (motional current vpre * 2 pi fs C1). With vpre = 0 it is a plain wire.
.subckt crystal XIN XOUT
.param r1=50 c1=3f l1=13.513m c0=3p vpre=0
LM   XIN MA {l1}
RM   MA  MB {r1}
VPRE MB  MC pwl(0 {vpre} 10n 0)
CM   MC  XOUT {c1}
C0   XIN XOUT {c0}
.ends crystal
