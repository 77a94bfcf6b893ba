# Model trips behind the ripple filters

**Seen.** Once the comparators' ripple filters were in, the model bench at tt printed "amp_lo_fall_pp: not seen" and gave the window model AMP_LO's rise for its fall, so the model had no hysteresis (`signoff sim signoff/nevtal.toml model --corner tt`, run m1 under build/work/model). Its slow triangle ran from 12 % below the survey's AMP_LO rise to 1 % above it, 0.639 to 0.733 Vpp of drive. The filters made the survey's flag about 7 % late at 20 mV/us, so the triangle never reached the fall.

**Fix.** The survey now saves VPK, VTL and VTH, and the triangle is placed from where the hold node's mean first meets each threshold, which lags the envelope only by the follower's attack. Where a rise or a fall is missed, that side of the triangle is run again 5 % wider, and a flag whose threshold was met but whose rise or fall was still not seen stops the bench.

**Seen next.** In the first `make model-records` after that, the 15 ohm runs never raised VALID: AMP_LO's rise was missed, so the window model had no rise at all and the search never left START. The threshold level was read from XOUT's peak-to-peak, but the triangle is a schedule of the drive's envelope, the unloaded source's peak-to-peak, which lies 2 to 3 % higher. The triangle's top, 2 % above the level read at XOUT, lay just below the rise in the drive's terms (0.678 Vpp at tt: three copies of the deck, starting 5 or 20 us ahead at 0.601 or 0.631 Vpp, all rose there), and the only rise came just after the top. The bench also reran a triangle only for a missing fall.

**Fix.** The level is now taken as the drive's envelope at the time the hold node meets the threshold, so the triangle and the level are in the same terms, and a missing rise widens the top as a missing fall widens the bottom.
