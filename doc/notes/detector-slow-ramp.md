# Detector slow ramp range

**Seen.** The detector bench's slow ramp first ran between fixed ends, 0.62 and 0.70 Vpp. At ss_cold and ss_hot, where AMP_LO falls near 0.55 and 0.59 Vpp, it never fell, and the slow trips were not found. Once the ends followed the fast ramp's trips, AMP_LO at ff_cold rose and fell within the first 1.5 us, and the slow fall was read as 0.79 Vpp.

**Cause.** The thresholds move with VDDA and the corner by more than the fixed range allowed. At ff_cold the step from zero to the ramp's lower end lifted the peak detector's output past the threshold for about a microsecond.

**Fix.** The slow ramp runs from 3 % below the fast ramp's fall to 3 % above its rise, set in the control block once the fast ramp has run, and its trips are measured only after the ramp starts.

**Seen at a crossing.** The first run of ``make crossings`` gave a slow hysteresis of -8.2 % at ff_wcs_cold, a miss of the amp_lo_hysteresis row. AMP_LO had risen and fallen again within 20 ns on the way up, and that fall was read as the trip.

**Fix.** The fall is now the first one after the ramp's top, and the bench counts AMP_LO's edges on the slow ramp (lo_edges_slow), so the chatter is reported instead of hidden. The chatter itself is open.

**Fixed.** The chatter was the lower comparator's hysteresis, about 2 mV at VPK, lying below the detector's 4 mV pp ripple. Each comparator input now sits behind a matched 1 Mohm and 1 pF filter, and the hysteresis current and a keeper hold each trip (doc/notes/comparator-ripple-filter.md and doc/notes/comparator-switching-kick.md). The filters put the fast ramp's trips 2 to 5 % late, so the slow run no longer takes its ends from them. The bench finds where VPK's crests first reach VTL and VTH on the fast ramp, and the detector gain turns the mean offset there into the level at which VPK's mean meets each threshold. The slow run then crosses each threshold at 0.3 mV/us at XOUT in a narrow window, AMP_LO's rise, AMP_HI's rise, AMP_HI's fall and AMP_LO's fall in turn, and moves between windows at 20 mV/us with 5 us of rest. Edges are counted from the first window's start for both flags (lo_edges_slow, hi_edges_slow), and the project rows amp_lo_edges and amp_hi_edges hold each at exactly 2. A trip outside its own window is not printed, so a misplaced AMP_LO window leaves amp_lo_hysteresis without its figure, and that row fails. At tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/nevtal.toml detector --corner tt,ss_hot,ss_cold,ff_cold -j 4`) each flag gave 2 edges, AMP_LO's slow hysteresis was 1.97, 2.36, 2.45 and 1.63 %, and AMP_HI's 1.58, 1.94, 1.93 and 1.27 %.

**Moved.** The slow windows now run in the search bench, driven by code 15's own XOUT waveform, where they also give the trips that judge each trial (doc/notes/search-trip-windows.md). The detector bench keeps its fast ramp, its load, gain, ripple and current, and the unpowered outputs, and takes about half the CPU time it took with the windows (342 s against 633 s at tt on a loaded machine, every remaining figure the same to the printed digit). The rows amp_lo_hysteresis, amp_lo_edges and amp_hi_edges read the search bench's figures.
