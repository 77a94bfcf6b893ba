.. ============================================================================
.. design_review.rst -- findings against the plan and how each is covered
.. ============================================================================

Design review
=============

The plan was reviewed by reading before any circuit was drawn. Findings 1 to 10
come from the first review of the architecture (Design review of the
architecture, sections 1 to 10). Cases R2-1 to R2-3 come from a second review
of the plan and the specification, also by reading. Findings 11 to 18 come
from the review of the first cut and of the plan for the layouts, the model
and the logic (Design review of the architecture, sections 11 to 18), and
findings 19 to 27 from the review of the model, the drawn blocks and the
plan beyond the specification (sections 19 to 27), and findings 28 to 34
from the review of the CI run that met every locked row, and of the plan for
the modes and the remaining drawn blocks (sections 28 to 34). Each row gives the failing
case, its severity, the fix taken and the test or run that covers it. A
figure quoted here names the run that made it; every such run is on the
schematic at the typical corner unless stated.

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Full-code negative resistance falls to about 250 ohm at ss_hot once
       wcs capacitors, gate-drain capacitance and output conductance are
       counted.
     - high
     - Stack sized for 4.8 mS at ss_hot (400/0.45 um NMOS, 800/0.4 um PMOS at
       155 uA). The negres deck prints gm, the output conductance and the
       bypass impedance over 1/gm of the PMOS.
     - negative_resistance row at every corner (negres deck), on the
       extracted core and DAC. The device figures moved to the design-time
       deck of finding 14.
   * - 2
     - Frozen code near 7, so one step moves the amplitude by 14 to 19 %.
     - high
     - Stack near weak inversion at 155 uA full code, 1.25 uA DAC units.
     - amplitude row at every corner; the calibrated bench prints the
       amplitude one code either side of the frozen code.
   * - 3
     - Decisions taken before the envelope settles; with a 1.8 ms envelope
       the search freezes low.
     - medium
     - Bit-weighted waits (2800 to 1300 cycles) in the logic. The watchdog of
       case R2-1 raises a code frozen below the window.
     - Icarus testbench cases with 0.61 ms and 1.8 ms envelopes (rtl bench).
       The 1.8 ms cases freeze one code low and are raised by the watchdog
       after the 15 ms limit; they are listed as misses, not hidden. The
       powerup row on the model at every corner, and the model runs at 15
       and 25 ohm (``make model-records``, datasheet section 10).
   * - 4
     - The whole-circuit run cannot fail, because a ringing crystal passes
       the function and clock rows with a dead core.
     - medium
     - The system run starts just above the window, ends after the first
       decision and prints growth_pct from the motional current envelope.
     - Project row core_sustains (growth_pct at least 0.1 %) on the system
       bench. A run with the core's mirror disconnected is not built.
   * - 5
     - Core bias too slow at ss_cold when the bypass is charged by the
       current source alone.
     - medium
     - The charge time is 60 pF times 2.2 V over 155 uA, about 0.9 us, not
       milliseconds, so no start-up leg was added. The self-bias of XIN
       (200 kohm and about 17 pF, 3.4 us) sets the settling instead.
     - startup_core row at every corner (startup deck).
   * - 6
     - VDDD before VDDA hangs the calibration.
     - medium
     - Comparator outputs are pulled low on VDDD while VDDA is absent; START
       blanks AMP_LO for 512 cycles and keeps waiting after FAIL.
     - Icarus cases with AMP_LO stuck low then late, and high in the
       blanking; the startup deck prints amp_lo_unpowered_v with VDDA held
       off for 50 us after VDDD.
   * - 7
     - Comparator offset at XOUT larger than budgeted.
     - medium
     - Detector gain above 0.7 (1.5 pF coupling), matched followers and
       input pairs.
     - amplitude_mismatch row (8 fixed-seed samples at tt, where signoff
       runs mismatch); detector_gain row at every corner. The recorded
       mismatch search at ss_cold and ff_cold (``make mismatch-corners``)
       is in the datasheet, section 6.
   * - 8
     - The search bench outgrows the CI budget.
     - medium
     - One transient per trial code with a ramped drive; windows guessed from
       the previous trial. The neighbour codes are no longer run; only the
       codes that the search steps through are swept.
     - CPU time table in doc/cpu_time.rst; the budget is missed again since
       each search measures its own trips (finding 30).
   * - 9
     - Crystal drive above 100 uW during the search.
     - low
     - The datasheet (section 5) states the drive during calibration from
       the model runs: AMP_LO is seen near 0.6 Vpp at code 31, so START
       leaves before the drive passes 30 uW, and no model run passed
       100 uW.
     - The model bench prints the peak drive in START and over the whole
       power-up at every corner (datasheet section 9).
   * - 10
     - Upper threshold above the window at 3.63 V.
     - low
     - Upper tap at 0.82 Vpp at 3.3 V.
     - System bench prints in_window; calibrated bench prints both trip
       amplitudes; detector deck prints them at every corner.
   * - R2-1
     - A low-ESR crystal (16.5 ohm) freezes at code 3 below the window with
       VALID high.
     - high
     - Watchdog in FROZEN: AMP_LO low for 8000 cycles drops VALID and raises
       the code by one.
     - Icarus watchdog cases (rtl bench); the model runs at 15 and 25 ohm
       (datasheet section 10).
   * - R2-2
     - A reversed CODE bus in the top level, or a core with no bias, passes
       every row.
     - high
     - design/nevtal.sp holds all analog wiring and is instantiated by the
       negres, calibrated, startup and system benches; the code pins are
       driven by name.
     - core_sustains row on the system bench. Project row dac_monotonic on
       the negres deck, which steps the code through the top level; the
       planted fault code_bus_reversed swaps the code pins there and must
       fail that row.
   * - R2-3
     - A held reset runs the crystal at full code above its drive level.
     - medium
     - RESET outputs code 15 and START loads 31.
     - Icarus reset case (CODE 15 in reset). Project row reset_drive holds
       the steady crystal drive at code 15 (calibrated bench, transistors) to
       100 uW. The model run with reset held (``make model-records``,
       datasheet section 10).
   * - 11
     - The buffer's input carries 0.46 of XOUT (1 pF into about 1.1 pF), so
       its own noise doubles at XOUT and makes 73 % of the jitter estimate.
     - medium
     - 2.65 pF coupling and a 24 um by 72 um input stage, coupling gain 0.76
       to 0.82 on the extracted buffer (bufloop bench, CI run). .noise then showed the reference leg's noise copied twentyfold
       into the stage's source, so a 200 kohm and 12 pF filter sits before
       the source's gate and the source's bypass grew to 40 pF. Notes
       buffer-coupling-gain and buffer-reference-noise.
     - jitter row at every corner: 0.458, 0.521, 0.433 and 0.411 ps at tt,
       ss_hot, ss_cold and ff_cold in the CI run after that change, and
       0.402 mW at tt against 0.433 mW before (0.470 to 0.533 ps in the
       latest CI run, datasheet section 8). The calibrated bench prints the estimate from the noise at XOUT
       alone (jitter_xout_ps) and the whole (jitter_ps).
   * - 12
     - The detector bench runs in no configuration, and the AMP_LO trip that
       the calibrated bench printed came from the first code's sweep.
     - medium
     - The detector bench runs in signoff/nevtal.toml with a fast ramp and a
       ten times slower one across the lower threshold. The detector's
       coupling grew to 1.5 pF, because the gain was 0.698 at ss_hot. The
       calibrated bench prints AMP_LO's rise and fall at the frozen code and
       the frozen amplitude's margin above the fall.
     - Project rows detector_gain (at least 0.7) and amp_lo_hysteresis (0.5
       to 3 %, slow ramp) at every corner. The slow ramp also showed one
       extra AMP_LO pulse at a trip at every corner; that is finding 20,
       and the slow ramp is now four 0.3 mV/us windows.
   * - 13
     - Extraction gives a device for every gate finger, so the core would go
       from 8 transistors to about 350 and the benches past their time.
     - high
     - Few, wide fingers (stack 12 and 24 fingers of 33.5 um, bypass 20
       fingers of 34 um by 29 um under four MIM plates, mirror and DAC
       switches one finger each). The extracted core carries 66 devices,
       the DAC 66 (30 of them shorted dummies) and the buffer 38.
     - Device counts and CPU times in doc/cpu_time.rst; CI time in the same
       document.
   * - 14
     - Device probes void the negres run once the core is extracted, and the
       core fault no longer reaches the simulated netlist.
     - high
     - The gm, output conductance and bypass probes moved to
       bench/core_devices.sp in bench/design_time.toml, run with
       ``--schematic``. core_one_finger.patch edits the layout script as well
       and is rebuilt with ``make layout``.
     - The planted fault must fail negative_resistance in CI (200.8 ohm at
       ss_hot on the extracted core, by ``signoff sim`` on a patched copy).
   * - 15
     - A code frozen at ss_cold falls below AMP_LO's fall when the die warms
       to 105 C, and the watchdog drops VALID while the clock is good.
     - medium
     - The watchdog raises the code by one after each 8000 cycles of AMP_LO
       low and leaves VALID high, at most twice above the searched result.
       The two raises cover a drift of two codes; a larger one still
       deasserts VALID.
     - Icarus drift cases in rtl/tb_nevtal_cal.sv (rtl bench, logic_bench
       row): a sag of 0.88 after the freeze at code 12 ends at code 14 with
       VALID never falling.
   * - 16
     - With VALID held, a lost oscillation climbs the code to 31 over
       152 ms, and a returning VDDA meets a code above the window.
     - high
     - A third watchdog period of AMP_LO low clears VALID and returns the
       logic to START at code 31, with blanking and timeout as after reset.
     - Icarus cases for a loss at code 12 (VALID falls 24.00 ms after the
       flag, code 31 in START, FAIL 8.19 ms later) and for AMP_LO returning
       50 ms later (a fresh search freezes at 12).
   * - 17
     - frozen_ms read at VALID misses a later change of the code.
     - medium
     - frozen_ms is the last change of CODE while VALID is high (or VALID's
       last rise), and the model run goes on until VALID and AMP_LO have
       both been high for five envelope time constants (2.7 ms at 50 ohm).
     - The model bench (powerup row at every corner), and its recorded runs
       at 15 and 25 ohm (``make model-records``) beside the 50 ohm runs
       of the model bench, datasheet section 10.
       The logic's testbench judges its slow-envelope cases the same way.
   * - 18
     - The planted model fault cannot be caught if the model bench prints
       nothing.
     - medium
     - The model bench prints every figure whatever the circuit does: a trip
       beyond the detector's sweep is printed as such and the model then
       never raises the flag, and frozen_ms is the run's length, marked as a
       lower bound, when VALID is low at the end. Only a failed simulation
       ends it with an error.
     - The planted fault pkdet_sink_short.patch (the detector sink drawn
       0.64 um long) in CI must fail the powerup row.
   * - M-1
     - Found by the model bench at ss_cold: a code whose steady amplitude
       lies inside AMP_LO's hysteresis is kept while the envelope falls from
       the trial above, then cannot raise AMP_LO after the last trial drops
       it. The code was raised 8 ms later, frozen_ms 19.644.
     - medium
     - The first watchdog period after the freeze is a 2000-cycle check
       period until AMP_LO is seen high or the code is raised once
       (doc/notes/hysteresis-band-freeze.md).
     - Icarus case ``band`` (code 9 in a 2 % band is raised by the check
       period, frozen at 7.64 ms with early decisions and bit 4's 800-cycle
       wait; 12.91 ms before them); powerup row at ss_cold.
   * - 19
     - The model's agreement was measured at its own fit point: isat was set
       at codes 11 and 31 so that the model crossed 50 ohm at the
       transistors' amplitude, and the model froze at 11 (1.23 % by
       construction). The tanh left 11 to 43 % rms current error.
     - high
     - The law gained the NMOS's triode term, tanh((head + vout) / knee),
       fitted by least squares to the core's fundamental current at codes
       4, 16 and 31, never to a steady amplitude; gout and cin follow the
       code. The agreement compares a transistor run of its own at the
       frozen code, as twice XOUT's fundamental
       (doc/notes/model-fit-point.md).
     - model_agreement at every corner (1.92 to 3.54 %); the current error
       printed at each fit code (at most 1.9 %); the model records at 15
       and 25 ohm, within 8.5 % of their own transistor runs (datasheet
       section 10).
   * - 20
     - AMP_LO chatters at each trip of the detector bench's slow ramp, at
       every corner: the hysteresis, about 2 mV at VPK, lies below the
       detector's 4 mV pp ripple.
     - medium
     - One matched RC on each comparator input, VPK, VTL and VTH alike:
       1 Mohm of rhigh and 1 pF of cap_cmim, a corner near 160 kHz, which
       leaves 17 uV pp of the ripple at tt. The filters alone left a kick at
       each slow trip, so the hysteresis current is steered to VDDA while
       its flag is high and a keeper holds LOUT2 once AMP_LO has fallen
       (doc/notes/comparator-ripple-filter.md,
       doc/notes/comparator-switching-kick.md). The hysteresis stays near
       2 mV at the comparators' inputs. The detector bench crosses each
       threshold at 0.3 mV/us in a narrow window.
     - Project rows amp_lo_edges and amp_hi_edges (exactly 2 edges on the
       0.3 mV/us windows) at every corner: 2 and 2 at tt, ss_hot, ss_cold
       and ff_cold (``signoff sim signoff/nevtal.toml detector --corner
       tt,ss_hot,ss_cold,ff_cold``); the corner crossings in doc/crossings.rst.
       The windows now run in the search bench, driven by code 15's own
       waveform, with 2 and 2 edges at the four corners in the CI run
       (datasheet section 6).
   * - 21
     - The window model filtered the mean square symmetrically while a peak
       follower charges at once and droops at its sink current; the search
       bench's AMP_LO fall lay 4 to 21 % below the static fall, cause not
       isolated.
     - medium
     - The window model holds its envelope in a follower whose attack,
       droop and filter are fitted from the detector's response to an
       amplitude step up and down (datasheet section 9). The search bench's
       low fall was the speed of its own down ramp: the detector's coupling
       passes the rise of XOUT's mean as the core clips less, and the
       follower and comparator lag it, about 2.4 us at tt and 3.8 us at
       ss_cold; at 1 mV/us the fall came within 1 % of the static one
       (doc/notes/search-fall.md). The bench now meets the fall at the
       search's rate on the detector cells, driven by the frozen code's own
       XOUT waveform.
     - The model bench prints the fitted attack, droop and delay and each
       bit's decision at every corner. The calibrated bench prints the fall
       that the search meets and the frozen amplitude's margin above it
       (amp_lo_fall_search_pp, amp_lo_margin_search_pct; datasheet
       section 6). Its trials are now judged from the trips at the search's
       rate (finding 28).
   * - 22
     - A fresh clone's CI ran 39 to 42 minutes against the 30 aimed at; the
       planted detector fault alone reruns the model bench at four corners.
     - medium
     - The power-up's step and hold were chosen by a measured comparison:
       ngspice holds trtol at 1 beside XSPICE devices, and with it at 7
       no step kept the peak drive within 1 %, so the step stays 2 ns;
       three time constants of hold (1.6 ms) kept the steady amplitude
       within 0.13 % of five. The trip triangles are placed from the hold
       node, and the agreement's transistor run takes one sweep. The model
       bench takes 7.5 to 7.8 minutes a corner with the machine full, and
       the whole run 48.7 minutes (spec check 1867 s, faults 950 s), so
       the aim is not met.
     - doc/cpu_time.rst; ci_time in signoff/pending until a clean run is
       within 30 minutes.
   * - 23
     - Power-down misses 1 uA while CAL_CLK runs, and VALID stays high if
       the host stops CAL_CLK.
     - medium
     - Not covered yet: the enable mode is not built.
     - None yet.
   * - 24
     - Early decisions alone leave power-up near 10 to 12 ms: bit 4's trial
       is always kept and ran its full 2.8 ms.
     - medium
     - A trial that began with AMP_LO high (sampled at its 20th cycle) ends
       with its bit set again on two successive low samples from its 100th
       cycle on; a trial that began low is judged at the end of its wait.
       Bit 4's wait is 800 cycles, about two envelope time constants of the
       model at 50 ohm (at most 377 us near code 15, at ss_cold). A code
       step's own dip first ended good trials early
       (doc/notes/early-decision-code-step.md).
     - Icarus cases (rtl bench, logic_bench row): a fall at cycle 50 ends the
       trial at cycle 101, a fall at 300 at 304, a three-cycle pulse after a
       rise, a one-cycle glitch and a dip at the code step leave the full
       wait, and bit 0's early end freezes with the check period. Project
       row powerup_early (model, at most 10 ms) at every corner
       (5.63 to 7.62 ms).
   * - 25
     - A CLOAD change while frozen leaves the window with VALID high.
     - high
     - Not covered yet: the load-capacitor bank is not built.
     - None yet.
   * - 26
     - The warm restart never judges the kept code.
     - medium
     - Not covered yet: the enable mode is not built.
     - None yet.
   * - 27
     - Twice the hysteresis would put it at 3.2 to 3.9 % at XOUT, over its
       own row, and the window's floor under 0.5 Vpp.
     - medium
     - The hysteresis stays near 2 mV at VPK; the ripple is filtered
       instead (finding 20).
     - amp_lo_hysteresis at every corner (1.63 to 2.45 % at XOUT at tt,
       ss_hot, ss_cold and ff_cold on the detector bench's sine; on the
       search bench's slow windows since, datasheet section 6) and the
       edge-count rows.
   * - 28
     - The search bench judged each trial on its drive sweep's 12 us up
       ramp, where AMP_LO rose 12 to 25 % above its rise at the search's
       rate, so it froze 13, 15, 12 and 11 at tt, ss_hot, ss_cold and
       ff_cold where the logic on the model froze 12, 12, 11 and 11.
     - high
     - Each trial is judged as the logic meets it (nevtal/search.py): XOUT
       steps at once to the trial code's sweep at the motional current on
       which the code before ended (for bit 4, code 31's sweep where AMP_LO
       rose in START), AMP_LO's state is carried over, and the envelope then
       meets the rise going up or the fall going down on its way to the
       code's steady amplitude. Both trips come from the bench's own slow
       windows on the detector cells, at 0.3 mV/us, driven by code 15's own
       XOUT waveform (doc/notes/search-trip-windows.md).
     - pytest cases of the judgement on synthetic sweeps
       (tests/test_search.py): a step that dips below the fall and one that
       does not, an early end that steps from the fall, and garbled or
       missing sweeps, which fail. The search bench prints each trial at
       every corner and sample; its final code stands beside the model's in
       the datasheet (section 6).
   * - 29
     - After an 8 ms reset at code 15, START's 512 blanking cycles at code 31
       drove the crystal to 102.7 uW for 92 us at ss_cold on the model.
     - medium
     - START also ends from its 64th cycle on AMP_LO high on two successive
       synchronised samples, never on AMP_HI.
     - Icarus cases (rtl bench): a long reset with AMP_LO high leaves START
       after exactly 64 cycles, and AMP_HI pulses, AMP_LO pulses before
       cycle 64 and a single AMP_LO sample after it do not end START.
       ``make model-records``: peak drive with reset held 55.06 uW at tt and
       61.75 uW at ss_cold (row reset_held_drive of bench/records.toml). The
       cold power-up rows (powerup, powerup_early) at every corner in CI.
   * - 30
     - CI took 258 CPU minutes and 48.7 minutes on 8 cores against 200 and
       30, and the planned modes would add 70 to 130 CPU minutes.
     - high
     - The planted detector fault reruns a model row at tt alone
       (powerup_typical). The detector bench's slow windows moved into the
       search bench, which already crosses the trips at the search's rate.
       The search's sweep length, step and windows were measured against
       their figures (doc/cpu_time.rst): a 7 us settling time held on the
       three runs compared, but moved a 25 ohm record's transistor
       crossing by 1.3 %, and no other setting held, so the sweeps are as
       they were. The detector cells run at 3 ns steps, which moved no trip
       by more than 0.003 %. The new judgement adds the trips and a short
       sweep at code 31 to every search, mismatch samples included.
     - doc/cpu_time.rst from the CI run; ci_time in signoff/pending while
       the run exceeds either bound.
   * - 31
     - The top level cannot pass LVS while design/nevtal.sp holds the wire
       loads.
     - high
     - Not covered yet: the top level and the remaining blocks are not
       drawn.
     - None yet.
   * - 32
     - The planted detector fault would not be caught once pkdet is drawn,
       because the patch edits only the schematic.
     - high
     - Not covered yet: pkdet is not drawn.
     - None yet.
   * - 33
     - An exit of START on AMP_HI alone could take a restarting detector's
       glitch for an amplitude.
     - medium
     - START's early exit needs at least 64 cycles and AMP_LO high on two
       successive samples; AMP_HI plays no part in START. Re-arming BLANK
       belongs to the enable mode, which is not built.
     - Icarus cases with AMP_HI and AMP_LO pulses in START's first 64
       cycles (rtl bench). The EN-rise transient is not run yet: the enable
       mode is not built.
   * - 34
     - The search bench stopped at the fifth trial, where the logic's check
       period can still raise a code inside AMP_LO's hysteresis band.
     - medium
     - After the fifth trial the bench applies the check period: with
       AMP_LO's carried state low and the code's steady amplitude below the
       rise, the code rises by one, at most twice, and the locked rows are
       measured at the final code. The bench prints the code after the
       trials (searched_code) and the final code.
     - pytest cases (tests/test_search.py): a code inside the band raised
       once to the next code, and a band over five codes that stops after
       two raises with AMP_LO low. The search bench's printed trials at
       every corner and sample.
