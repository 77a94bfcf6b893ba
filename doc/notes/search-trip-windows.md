# Placing the search bench's slow windows

**Seen.** The first cut of the search bench's trip measurement placed its 0.3 mV/us windows as the detector bench does, from where VPK's mean meets VTL on a fast up ramp, here 20 mV/us, with the detector bench's offsets (rise within 0.6 mV of that level at VPK, fall 3.8 to 5.5 mV below it). At tt, driven by code 15's own XOUT waveform, the level came out at 0.669 Vpp. AMP_LO was already high when the rise window began at 0.663 Vpp, and it never fell in the fall window, which ended at 0.649 Vpp (`signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0`, run folder kept outside the project).

**Cause.** The detector follows a changing envelope with a lag of a few microseconds: the coupling's 0.75 us, the follower and a slower tail of about 1 mV at VPK that settles over 10 to 20 us. Copies of the bench's detector deck were run outside the bench at tt with the same waveform. On a 20 mV/us triangle, the filtered VPK less VTL crossed zero at 0.689 Vpp going up and 0.593 Vpp going down. At 2 mV/us the crossings were 0.649 and 0.639 Vpp, and with the envelope held at 0.66 Vpp the difference took about 20 us to settle to 5.7 mV. The detector bench's offsets hold for its own 6.7 mV/us ramp, whose lag they absorb, and not for another rate.

**Fix.** The bench now holds the envelope at 0.55, 0.635 and 0.72 Vpp (12, 8 and 8 us) and reads VPK less VTL over the last 2 us of each hold, which gives the settled level at which the hold node meets VTL (0.6457 Vpp at tt) and the slope there. The rise window then spans 2 to 7 mV of VPK less VTL above that level and the fall window 1 to 6 mV below it. The envelope starts below the fall, so AMP_LO starts low. A trip outside its window moves that window, twice as wide, to the side where the flag was found, for one more run. At tt the windows gave a rise of 0.6536 Vpp and a fall of 0.6394 Vpp, with exactly two edges, in one run of 113 us of the detector cells.
