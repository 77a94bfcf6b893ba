# Search bench: AMP_LO high at the start of a sweep

**Seen.** At ss_cold the search froze code 9 at 0.523 Vpp, although AMP_LO rose only at 0.623 Vpp in the same sweep. The crossing of 50 ohm fell in the first window of the ramp, where AMP_LO was still high.

**Cause.** The drive reached its full starting amplitude in 1 us. The core clipped XOUT to ground, its average fell from 0.68 V to 0.24 V and then recovered through the self-bias, whose time constant is about 5 us at ss_cold (rhigh at wcs and cold, 17.45 pF pins). The AC-coupled detector saw the recovering average as a rising crest, charged VPK above VTL, and let it down only at its droop rate, so AMP_LO stayed high until about 8.8 us.

**Fix.** The drive now rises over 4 us and holds until 8 us before the ramp starts. The same trial then read 0.518 Vpp with AMP_LO low and the rising trip at 0.621 Vpp.

**Seen again.** With that soft start, a full ss_cold run of the bench still froze code 9 at 0.519 Vpp with AMP_LO read high, while the rising trip of its own sweep was at 0.62 Vpp. That sweep started at a larger drive (0.88 mA), the average of XOUT fell to 0.31 V at 4 us and came back to 0.53 V by 7 us, and AMP_LO was high from 7 us to 9.5 us, over the 50 ohm crossing at 8.8 us. The correct search freezes code 11.

**Second fix.** A true flag never falls on a rising amplitude, so every window up to AMP_LO's last fall in a sweep is now left out. The flag at the crossing is read from the windows left: high if one of them is high at or below the crossing's amplitude, low if one is low at or above it. Where they say nothing, one more sweep runs from 0.8 times the crossing's amplitude, so the crossing falls late in the ramp. The trips printed are the last rises after the last fall. The functions are in the measurement module, with tests.
