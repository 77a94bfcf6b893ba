# Placing the search bench's slow windows

**Seen.** The first cut of the search bench's trip measurement placed its 0.3 mV/us windows as the detector bench does, from where VPK's mean meets VTL on a fast up ramp, here 20 mV/us, with the detector bench's offsets (rise within 0.6 mV of that level at VPK, fall 3.8 to 5.5 mV below it). At tt, driven by code 15's own XOUT waveform, the level came out at 0.669 Vpp. AMP_LO was already high when the rise window began at 0.663 Vpp, and it never fell in the fall window, which ended at 0.649 Vpp (`signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0`, run folder kept outside the project).

**Cause.** The detector follows a changing envelope with a lag of a few microseconds: the coupling's 0.75 us, the follower and a slower tail of about 1 mV at VPK that settles over 10 to 20 us. Copies of the bench's detector deck were run outside the bench at tt with the same waveform. On a 20 mV/us triangle, the filtered VPK less VTL crossed zero at 0.689 Vpp going up and 0.593 Vpp going down. At 2 mV/us the crossings were 0.649 and 0.639 Vpp, and with the envelope held at 0.66 Vpp the difference took about 20 us to settle to 5.7 mV. The detector bench's offsets hold for its own 6.7 mV/us ramp, whose lag they absorb, and not for another rate.

**Fix.** The bench now holds the envelope at 0.55, 0.635 and 0.72 Vpp (12, 8 and 8 us; with AMP_HI's windows also at 0.80 and 0.88 Vpp) and reads VPK less VTL over the last 2 us of each hold, which gives the settled level at which the hold node meets VTL (0.6457 Vpp at tt) and the slope there. The windows are placed in terms of VPK less the threshold from that level. The envelope starts below every window, so both flags start low, and a trip outside its window moves that window, twice as wide, to the side where the flag was found, for one more run.

**Seen next.** With a 5 us rest after each 20 mV/us move, as on the detector bench, the search bench's AMP_LO hysteresis at ss_cold came out at 4.39 % (rise 0.5867, fall 0.5620 Vpp), over the 3 % of the amp_lo_hysteresis row, where the detector bench's sine gave 2.45 %. Runs of the same deck outside the bench with rests of 20 and 40 us gave a rise of 0.5775 and 0.5772 Vpp and a fall of 0.5653 Vpp both times, 2.2 % of hysteresis. The detector's bias settles over tens of microseconds after a fast move at ss_cold, so a short rest leaves VPK behind the envelope for the first part of the window.

**Fix.** Each window now follows a rest of 20 us. Its span runs from 3 mV below to 4 mV above the hold level for a rise and from 1 to 7.5 mV below it for a fall, in VPK less the threshold, which covers the trips found at tt and ss_cold. At the four corners the trips were found in their first windows, with two edges for each flag and a hysteresis of 1.40 to 2.27 % for AMP_LO (`signoff sim signoff/nevtal.toml calibrated --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, sweeps at 7 us of settling).

**Seen in the mismatch samples.** The first CI run with these windows stopped three of the first six mismatch samples at tt with "AMP_LO fall not found in the moved slow windows". In those samples AMP_LO fell during the 20 us rest at the top of its fall window, 1 mV below the hold level in VPK less VTL, and the moved window, which ended exactly at the old window's top, then ended just above the fall and missed it again (samples 2, 3 and 5: falls at 0.6491, 0.6401 and 0.6522 Vpp, 0.85 to 0.9 mV below the level, where the nominal runs fall 2.6 to 5.5 mV below it).

**Fix.** The fall window now starts 1.5 mV above the level, the rise window spans 3 mV below to 5 mV above it, and a moved window overlaps the old one by a quarter of its width. Copies of the bench's detector decks run on the three samples' own folders then found both trips in the first window (falls at 0.6476, 0.6394 and 0.6505 Vpp), as did tt and ss_cold with both flags.

A mismatch sample's detector deck draws its mismatch from the sample's seed in its own device order, so its trips are one draw of the detector and comparators, not the draw that the same cells get inside that sample's sweeps of the whole IP. The trips judge the search; the amplitude, power and drive come from the sweeps.
