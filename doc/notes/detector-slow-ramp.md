# Detector slow ramp range

**Seen.** The detector bench's slow ramp first ran between fixed ends, 0.62 and 0.70 Vpp. At ss_cold and ss_hot, where AMP_LO falls near 0.55 and 0.59 Vpp, it never fell, and the slow trips were not found. Once the ends followed the fast ramp's trips, AMP_LO at ff_cold rose and fell within the first 1.5 us, and the slow fall was read as 0.79 Vpp.

**Cause.** The thresholds move with VDDA and the corner by more than the fixed range allowed. At ff_cold the step from zero to the ramp's lower end lifted the peak detector's output past the threshold for about a microsecond.

**Fix.** The slow ramp runs from 3 % below the fast ramp's fall to 3 % above its rise, set in the control block once the fast ramp has run, and its trips are measured only after the ramp starts.

**Seen at a crossing.** The first run of ``make crossings`` gave a slow hysteresis of -8.2 % at ff_wcs_cold, a miss of the amp_lo_hysteresis row. AMP_LO had risen and fallen again within 20 ns on the way up, and that fall was read as the trip.

**Fix.** The fall is now the first one after the ramp's top, and the bench counts AMP_LO's edges on the slow ramp (lo_edges_slow), so the chatter is reported instead of hidden. The chatter itself is open.
