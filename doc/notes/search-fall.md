# AMP_LO's fall on the search bench

**Seen.** The search bench read AMP_LO's fall at the frozen code 8 % below the detector bench's static fall at tt and 21 % below it at ss_cold: 0.583 against 0.635 Vpp and 0.445 against 0.562 Vpp (`signoff sim signoff/nevtal.toml calibrated --corner tt --samples 0`, and the same at ss_cold; core, DAC and buffer extracted, the other blocks schematic). Its rise, taken from the same code's up ramps, lay high by a similar amount: 0.701 against 0.647 Vpp and 0.651 against 0.572 Vpp.

**Cause.** The speed of the bench's down ramp, which falls by about 0.2 Vpp in 12 us. Copies of the decks of those two runs were run outside the bench at code 11 with the drive held until XOUT had settled and then ramped down at other rates. The fall rises towards the static one as the ramp slows:

| Corner  | Ramp at XOUT       | Step   | Fall       |
|---------|--------------------|--------|------------|
| tt      | 18.4 mV/us (bench) | 1.6 ns | 0.578 Vpp  |
| tt      | 18.3 mV/us         | 1.6 ns | 0.589 Vpp  |
| tt      | 3.6 mV/us          | 1.6 ns | 0.624 Vpp  |
| tt      | 0.94 mV/us         | 0.8 ns | 0.640 Vpp  |
| ss_cold | 25.2 mV/us (bench) | 1.6 ns | 0.444 Vpp  |
| ss_cold | 27.8 mV/us         | 0.8 ns | 0.462 Vpp  |
| ss_cold | 6.5 mV/us          | 0.8 ns | 0.542 Vpp  |
| ss_cold | 1.0 mV/us          | 0.8 ns | 0.563 Vpp  |

The falls are read at AMP_LO's edge from the peak-to-peak of the ten cycles around it. As the amplitude falls the core clips less and XOUT's mean rises, from 0.39 to 0.45 V at tt and from 0.47 to 0.65 V at ss_cold over the bench's ramp. The detector's coupling (1.5 pF into 500 kohm) passes that rise to the follower's gate as an offset of its time constant times the rate, and the gate's mean stood 6 mV (tt) and 26 mV (ss_cold) above its settled value when the bench's ramp crossed the fall. The follower's lower current while VPK comes down and the comparator's own delay add to it. At the bench's rate they act like a lag of about 2.4 us at tt and 3.8 us at ss_cold. The follower's droop of 45 mV/us is not the limit, because the bench's ramp moves VPK by only 6 to 10 mV/us.

Two effects of the bench itself add to it at ss_cold. The 8 us settling time leaves XOUT's mean still rising from the soft start when the ramp begins. With the bench's 1.6 ns step, XOUT's mean also wanders over about 100 mV with a period of about 8.5 us at a constant drive, which moves VPK against VTL over 30 mV. The wander is numerical: at 0.8 ns the mean settles within 1 mV, and at 1.2 ns the wander starts only after about 20 us.

XOUT's shape is not the cause. At the fall on the slow runs its crest above its mean is 0.997 of half its peak-to-peak at both corners, worth 0.3 % of the fall. The rise also moved the other way from the fall, which a waveform effect would not do.

**Fix.** The search meets the fall at 0.02 to 0.3 mV/us, with the crystal's envelope time constant of about 0.5 ms. The core's self-bias (3.4 to 5 us) and the detector's coupling follow such an envelope closely, so at each amplitude XOUT has its steady waveform and only the detector's own lag is left. The bench now drives the bias, detector and comparator cells, wired as in the top level, with the frozen code's own XOUT waveform: its mean and first five harmonics, averaged over the windows of its sweeps at or below its steady amplitude. A ramp at 3 mV/us locates the fall, and a second ramp crosses the band from 0.5 % to 7 % above it at 0.3 mV/us. The detector takes about 30 us to settle onto the slow ramp (starting 4.5 mV above the fall put the fall 1.5 mV lower at ss_cold, starting 9 mV above put it 0.3 mV lower), so a fall within 30 us of the slow ramp's start is not taken and the band moves up. The fall and the margin above it are printed as amp_lo_fall_search_pp and amp_lo_margin_search_pct, together with the waveform's crest ratio (xout_crest_ratio). The fast down ramp and its figures (amp_lo_fall_pp, amp_lo_margin_pct) are gone. The two detector runs took about 150 s at each corner on a loaded machine, against about 110 s for the one sweep of the core that they replace at tt and 220 s for the two at ss_cold.

With the comparator as it was, the new measurement gave 0.6426 Vpp at tt and 0.5667 Vpp at ss_cold, against 0.640 and 0.563 on the core's own slow runs above, which had about 1 mV/us. With the ripple filters (about 1 us) and the keeper now in the comparator it gives 0.6398 and 0.5639 Vpp, 0.4 and 0.5 % lower, while the fall on the 10 mV/us ramp moved from 0.620 to 0.593 Vpp at tt and from 0.545 to 0.506 Vpp at ss_cold. The filters' lag matters only on fast ramps.

**Still open.** The bench judges each trial from the same up ramps, on which AMP_LO rises well above its rise at the search's rate, so a code whose steady amplitude lies between the two reads as failed. Before the ripple filters the gap was 8 to 13 %. With them the up ramps put the rise at 0.745 Vpp at tt and 0.714 Vpp at ss_cold (`signoff sim signoff/nevtal.toml calibrated --corner tt,ss_cold --samples 0`), against 0.645 and 0.570 Vpp on the detector bench's 0.3 mV/us window (`signoff sim signoff/nevtal.toml detector --corner tt,ss_hot,ss_cold,ff_cold`), 15 and 25 % higher, and the bench froze code 13 at tt (0.768 Vpp) and 12 at ss_cold (0.733 Vpp) where it froze 11 before. A search at the crystal's rate keeps every trial that began high and stays above the fall (0.639 and 0.564 Vpp there), so it can freeze lower, down to an amplitude just above the fall, which still lies above the 0.5 Vpp floor. Judging each trial as the logic does, from the rise and fall at the search's rate, needs a detector run of its own in every search, mismatch samples included; it is listed in signoff/pending (calibrated_trial_judgement).

**Closed.** The search bench now judges each trial from AMP_LO's rise and fall at the search's rate, measured in its own slow windows on the detector cells (doc/notes/search-trip-windows.md), and no longer from the up ramps; calibrated_trial_judgement has left signoff/pending.
