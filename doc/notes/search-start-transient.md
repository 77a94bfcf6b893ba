# Search bench: AMP_LO high at the start of a sweep

**Seen.** At ss_cold the search froze code 9 at 0.523 Vpp, although AMP_LO rose only at 0.623 Vpp in the same sweep. The crossing of 50 ohm fell in the first window of the ramp, where AMP_LO was still high.

**Cause.** The drive reached its full starting amplitude in 1 us. The core clipped XOUT to ground, its average fell from 0.68 V to 0.24 V and then recovered through the self-bias, whose time constant is about 5 us at ss_cold (rhigh at wcs and cold, 17.45 pF pins). The AC-coupled detector saw the recovering average as a rising crest, charged VPK above VTL, and let it down only at its droop rate, so AMP_LO stayed high until about 8.8 us.

**Fix.** The drive now rises over 4 us and holds until 8 us before the ramp starts. The same trial then read 0.518 Vpp with AMP_LO low and the rising trip at 0.621 Vpp.
