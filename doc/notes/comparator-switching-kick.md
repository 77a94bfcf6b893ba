# Comparator kick behind the ripple filters

**Seen.** With the three ripple filters in place and nothing else changed, AMP_LO still gave 4 edges at tt on the detector bench's former slow ramp (0.67 mV/us at XOUT, a copy of the bench's deck run outside the bench with the filtered wincomp netlist). The extra pulses were now 6 and 15 ns long, all within 20 ns of the fall, while VPKF carried 17 uV pp of ripple against 4.3 mV pp on VPK. A short deck then drove the comparators alone: the bias cell, the detector's ladder and replicas, and VPK from a replica follower whose gate is ramped 8 to 16 mV across the threshold without a carrier. Each of the seven corners and crossings was run for AMP_LO and AMP_HI, at 0.03 and 0.11 mV/us at the gate (about 0.06 and 0.22 mV/us at XOUT), 28 cases. The unfiltered comparator gave 2 edges. With the filters AMP_LO gave 4 at ss_cold at both rates, and with the bench's eight bare diodes in place of the bias cell it gave 6 at tt.

**Cause.** Near a slow trip the first stage moves by microvolts, so LOUT2 crosses the inverter slowly and the output chain switches before the hysteresis has acted. Three kicks then pull the first stage back for about 100 ns:

- the hysteresis sink XLHS sits in triode while it is off, and as XLHW opens it charges LHYS (0 to about 0.4 V) from LDIO, which moves the mirror by far more than its 25 nA;
- the switching couples through the input pair onto VPKF and VTLF, which now sit behind 1 Mohm and 1 pF instead of the followers;
- on the bench, the bare diodes let VBN dip as the stages switch, which moves every sink at once. The bias cell's 5 pF holds VBN in the IP.

Before the filters, the VBN dip lifted VTL at the fall (the replica has no hold capacitor), which helped the switching along.

**Fix.** Two changes in wincomp, the same in both comparators:

- XLHD steers the hysteresis current to VDDA while AMP_LO is high, so XLHS never leaves saturation and LHYS stays near 0.4 V;
- the keeper XLK (lv PMOS from VDDD, gate LOUT3, 3 to 11 uA) holds LOUT2 high once AMP_LO has fallen. XL7 must then sink several uA, about 70 mV more on OUTL2, before AMP_LO can rise again, which is a few uV referred to VPK.

The short deck's 28 cases gave these counts with the bias cell:

| Comparator                                       | Cases with extra edges |
|--------------------------------------------------|------------------------|
| filters only                                     | 2 (AMP_LO at ss_cold)  |
| filters and steering                             | 5                      |
| filters and keeper                               | 10                     |
| filters, steering and a Schmitt trigger at LOUT2 | 1                      |
| filters, steering and keeper                     | 0                      |

With the bare diodes, filters, steering and keeper gave 2 edges in 27 cases. In the 28th (AMP_HI at ff_cold, 0.03 mV/us) the ramp ended before AMP_HI fell, so it counts only the rise. The detector bench then gave 2 edges for each comparator at every corner and crossing it was run at (doc/notes/detector-slow-ramp.md). In a copy of the bench that also probed VPKF, VTLF and VTHF, at tt, ss_hot, ff_cold, ss_cold, ff_wcs_cold and ss_bcs_hot, the trips lay 1.5 to 2.6 mV above and 0.25 to 0.39 mV below VTLF or VTHF at 0.3 mV/us, so the hysteresis at the comparators' inputs is 1.7 to 3.0 mV. The unfiltered comparator gave 2.0 mV on the short deck at tt at its slower rate.
