# Search bench too slow, and its ramp direction

**Seen.** One trial of the calibrated bench took 88 s at tt on one core (10 us of settling and a 24 us ramp), so a run with its neighbour codes took about 10 minutes, beyond the 8 minutes that the search is given in the CI budget. With the ramp shortened to 4 us and 10 us, the amplitude moved by under 0.3%, but the AMP_HI trip on the falling ramp moved from 0.783 to 0.754 Vpp.

**Cause.** The drive ramped down. The peak detector follows a falling amplitude only at its droop rate (about 45 mV/us at VPK), and its follower runs at less current while it slews, so VPK lags the crest by a few millivolts more for every doubling of the ramp rate. AMP_LO then stays high below its threshold, and a bit near the threshold would be kept wrongly.

**Fix.** The drive now ramps up over 12 us after its settling time. The follower charges the hold capacitor at the crest, so a rising amplitude is followed at once; the rising AMP_HI trip read 0.821 Vpp, on the plan's 0.82 Vpp. With 5 us of settling, the amplitude at code 15 came out at 0.815 Vpp against 0.820 Vpp with the slow falling ramp, and a trial took under half the time it did. The trips printed by the bench are now the rising ones.
