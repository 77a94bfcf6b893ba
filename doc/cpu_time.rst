.. ============================================================================
.. cpu_time.rst -- CPU time of each bench against the CI budget
.. ============================================================================

CPU time of the benches
=======================

The architecture (section 7) budgets one whole CI run at 200 CPU minutes,
within 30 minutes on 8 cores. Its largest shares are the search (12 runs of
at most 8 minutes each), the model (4 runs and the planted fault's 4 more,
at most 10 minutes each) and the whole circuit (4 runs of at most 8 minutes
each).

Each figure below is the user CPU time that ``/usr/bin/time`` reported for
one ``signoff sim signoff/nevtal.toml BENCH --corner CORNER -j 1`` (the
calibrated and duty benches with ``--samples 0``), on the schematic. The
machine has 8 cores, and most runs shared it with three to seven other
simulations, as they do in CI; the load column says how many ran at once.
CPU time on this machine grows with the load: the same run of the whole
circuit at ff_cold took 643 s among seven others and 439 s alone.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Bench
     - Corner
     - CPU (s)
     - Load
     - Note
   * - negres
     - tt / ss_hot
     - 6.0 / 3.8
     - 5
     - .ac and the DAC sweep
   * - bufloop
     - tt / ss_hot
     - 1.7 / 2.1
     - 5
     -
   * - startup
     - tt / ss_hot
     - 8.3 / 8.2
     - 5
     -
   * - rtl
     - none
     - 7.5
     - 5
     - Icarus testbench, no corners
   * - duty, 2 points
     - tt / ss_hot / ss_cold / ff_cold
     - 65 / 81 / 65 / 65
     - 3
     - 100 ps steps; 308 s at tt with 20 ps steps
   * - duty, 10 mismatch samples and the nominal run
     - tt
     - 414
     - 5
     - 100 ps steps; 2042 s with 20 ps steps
   * - calibrated
     - tt
     - 453
     - 5
     - the search, both neighbour codes, power and .noise
   * - calibrated
     - ss_hot
     - 574
     - 5
     - 13 is frozen, so one more code is run than at tt
   * - calibrated, 8 mismatch samples and the nominal run
     - tt
     - 3849
     - 8
     - 428 s a run; the mismatch samples skip the neighbour codes
   * - system
     - tt
     - 525
     - 5
     - 37 us of the whole circuit with d_cosim
   * - system
     - ss_hot / ss_cold / ff_cold
     - 465 / 544 / 643
     - 8
     - the three ran together with the mismatch search

Magic extracts one device for every gate finger, every resistor segment and
every MIM plate, and signoff simulates that netlist. The drawn blocks use few,
wide fingers, so their device counts stay close to the schematics'. The table
below gives the instances of each schematic and the devices of its extracted
netlist (``signoff run signoff/CELL.toml``, build/signoff/CELL/netlists).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Block
     - Schematic
     - Extracted
     - Where the extra devices come from
   * - xo_core
     - 13
     - 66
     - stack 12 and 24 fingers, bypass MOS 20 fingers
   * - idac
     - 36
     - 66
     - 30 dummy units, shorted to VSS
   * - clkbuf
     - 16
     - 38
     - input stage 8 fingers, current source 4, rhigh segments 12

A draft run of the calibrated bench at tt, with the core and the DAC
extracted and the buffer still schematic, took 620 s of CPU time against
453 s on the schematic alone, among four other simulations. The negres
bench took 5.5 s against 6.0 s.

With the three blocks extracted, the wall time of each run in one CI run
of ``.ci/run`` on a fresh clone is given below, from the times of the files
in its run folders. Every run is single-threaded, so its wall time bounds its
CPU time. Eight runs shared the 8 cores, and for the first 18 minutes three
runs of ``make mismatch-corners`` ran beside them.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench
     - tt / ss_hot / ss_cold / ff_cold (s)
     - Note
   * - calibrated
     - 776 / 910 / 820 / 663
     - mismatch samples at tt about 545 s each
   * - system
     - 447 / 404 / 423 / 500
     -
   * - detector
     - 339 / 356 / 323 / 341
     - fast and slow ramps
   * - duty, 0.5 and 0.9 Vpp
     - 259 / 205 / 168 / 183
     - 10 mismatch samples at tt about 90 s each
   * - negres, startup, bufloop
     - under 10 each
     -

The longest run, the search at ss_hot, stays within its 30-minute limit, and
the whole run took 28.0 minutes of wall time and 177 minutes of user CPU time
(spec check 1603 s, planted faults 12 s), against 20.4 minutes on the
schematic. It ended SIGNOFF PASS on the three drawn blocks and SIGNOFF OPEN
on signoff/nevtal.toml. A second ``.ci/run`` on a fresh clone with an empty
HOME, with the machine to itself and the same sources, took 23.0 minutes of
wall time and 164 minutes of user CPU time (spec check 1305 s, planted
faults 12 s), with the same verdicts and the lock passing. A third, after the two
duty benches came to share their measurement deck, took 22.3 minutes and
159 minutes of user CPU time (spec check 1268 s), with the same verdicts.

The duty bench took 20 ps steps over its 9 us run, 450,000 points for each
amplitude. With steps of at most 100 ps the duty cycle moved by 0.04 % at
most: 51.40 % and 50.02 % at tt against 51.39 % and 50.03 %, and 52.63 % and
50.53 % at ff_cold against 52.59 % and 50.52 %, in a fifth of the CPU time,
so the bench now uses 100 ps.

The whole-circuit run spends 86 % of its time loading the matrix (ngspice's
``rusage`` over the first 8 us at ff_cold: 98.7 s of 114.8 s), that is,
evaluating the PSP transistors, with 3.4 Newton iterations a time point. The
KLU solver left that unchanged (111 s against 113 s), trtol=10 too; reltol at
2e-3 saved 8 % by loosening every figure, and 1 ns steps moved the clock to
24.962 MHz for 18 %. Neither was taken. The run was cut from 42 us to 37 us,
which still covers the first decision at 35.5 us.

Estimate of one CI run, from the figures above (the corners not timed here
taken as the slowest timed corner of the same bench):

- search: 4 nominal runs (about 2,000 s) and 8 mismatch samples (about
  3,400 s), about 90 CPU minutes against the 96 of its share;
- whole circuit: 4 runs, about 2,200 s or 36 CPU minutes against the 32 of
  its share when the machine is full; alone, the slowest run (ff_cold) takes
  439 s, within its 8 minutes, but with seven other simulations beside it
  the runs at ss_cold and ff_cold take 9 and 11 minutes;
- duty: 4 corners of 2 points and 10 samples, about 12 CPU minutes;
- negres, bufloop, startup, rtl and the planted faults, about 3 CPU
  minutes.

That is about 140 CPU minutes, within the 250 budgeted; on 8 cores the run
is bounded by its longest simulations, about 10 minutes each, and by the
total over 8, about 18 minutes, within the 45.

Two whole ``.ci/run`` runs on fresh clones with an empty HOME, the second
after the bench sources last changed, took 17.5 and 20.4 minutes of wall time
and 112 and 133 minutes of user CPU time (spec checks 1034 s and 1206 s of
wall time, planted faults 10 s and 8 s), and both ended SIGNOFF OPEN.

The model bench, the flow bench and the planted detector fault came with the
core model. The stages of one model run at tt in the first CI run with them
(from the times of the files in its run folder, the machine full) are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Stage
     - Wall (s)
     - Note
   * - Two-port fits, codes 10, 11, 20 and 31
     - 7
     - .op and two .ac each
   * - Saturation sweeps, codes 11 and 31
     - 73 and 82
     - the calibrated bench's 20 us sweep
   * - AMP_LO and AMP_HI trips
     - 24 and 88
     - survey, then the slow triangles
   * - Power-up on the model
     - 238
     - 17 ms at 2 ns steps with d_cosim (Verilator)
   * - Transistors at the frozen code
     - 77
     - one more sweep when the code was not swept

The flow bench took 2.5 minutes of wall time and 3.4 minutes of CPU on two
threads. That first CI run took 43.2 minutes of wall time and 218 minutes of
user CPU time (200 budgeted) on a fresh clone with an empty HOME: spec check 1781 s and
planted faults 753 s, of which the detector fault's four model runs took
nearly all. It failed only model_agreement at ss_cold (17.88 %), which the
fit through the origin mended (doc/notes/model-isat-fit.md). The spec check
is CPU-bound, and the detector bench's project rows are run last, so the
30 minutes aimed at are missed by about a third; the CI time is listed as
open (ci_time in signoff/pending). The second CI run, after the refit, took
40.7 minutes of wall time and 219 minutes of user CPU time (spec check
1580 s, planted faults 801 s, with the model records of the datasheet's
section 10 running beside the fault stage), and every configuration ended
SIGNOFF PASS. A third, on the last sources with the machine to itself, took
41.7 minutes of wall time and 226 minutes of user CPU time (spec check
1642 s, planted faults 797 s), with the same figures and verdicts.

The model bench was rebuilt with the fit at codes 4, 16 and 31 (datasheet,
section 9). Its stages, from the times of the files in the run folders of
one CI run on a fresh clone (``.ci/run``, 8 cores, eight runs at once), are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Stage
     - Wall (s), tt / ss_hot / ss_cold / ff_cold
     - Note
   * - Two-ports, IP and core alone, three codes
     - 9 / 7 / 9 / 9
     - .op and two .ac each
   * - Saturation sweeps on the core alone, three codes
     - 74 / 68 / 93 / 76
     -
   * - Trip survey
     - 34 / 30 / 31 / 34
     - 0.5 to 1.0 Vpp at 20 mV/us
   * - Trip triangles
     - 96 / 80 / 86 / 116
     - both comparators at 3 mV/us, one run each corner
   * - Detector steps
     - 17 / 15 / 19 / 18
     -
   * - Power-up on the model
     - 144 / 154 / 133 / 130
     - 7.4 to 9.2 ms at steps of at most 2 ns
   * - Transistors at the frozen code
     - 83 / 97 / 95 / 81
     - one sweep of the whole IP
   * - Whole run
     - 456 / 449 / 465 / 465
     - 591 to 680 s in the bench's first run with these fit codes

Power-up step
-------------

ngspice lowers its truncation-error tolerance trtol from 7 to 1 whenever
XSPICE 'A' devices are in the circuit (it prints "Override trtol to 7 for
xspice 'A' devices" once ``set xtrtol=7`` is given). The power-up deck has
such devices, the bridges and d_cosim, so its steps are held near 2 ns by
the truncation error, not by the logic's events: over the first 1.5 ms at
tt with the step limit at 10 ns, the deck took 706,072 accepted points
with them, and 743,839 with a single adc_bridge on RST_N and nothing else
of the logic, against 278,089 with none (the code pins then driven by
sources at code 31). An earlier reading of the same first 1.5 ms, which
put the saving at nothing, had blamed the clock's edges; with the clock
held still the deck still took 617,288 points.

The power-up run of each corner was taken from one model bench run at
four corners (``signoff sim signoff/nevtal.toml model --corner
tt,ss_hot,ss_cold,ff_cold -j 4``, build/work/model/m2) and run again by
hand with ``set xtrtol=7`` at step limits of 2, 3 and 4 ns, twelve runs
alongside four of the unchanged deck, on 8 cores with up to twelve runs at
once. ngspice's own analysis time and the figures of each run are given
below, the unchanged deck (trtol 1, 2 ns) first.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 12 12 14 20

   * - Corner
     - Run
     - Time (s)
     - frozen_ms
     - XOUT (Vpp)
     - Peak drive (uW)
     - Start peak (uW)
   * - tt
     - trtol 1, 2 ns
     - 216
     - 7.269
     - 0.6905
     - 42.27
     - 16.99
   * - tt
     - trtol 7, 2 / 3 / 4 ns
     - 184 / 117 / 98
     - 7.265 / 7.309 / 7.365
     - 0.6904 / 0.6912 / 0.6908
     - 41.72 / 40.63 / 39.94
     - 16.60 / 16.98 / 17.39
   * - ss_hot
     - trtol 1, 2 ns
     - 234
     - 7.616
     - 0.6163
     - 39.33
     - 20.60
   * - ss_hot
     - trtol 7, 2 / 3 / 4 ns
     - 184 / 151 / 118
     - 7.618 / 7.672 / 7.736
     - 0.6162 / 0.6163 / 0.6162
     - 38.70 / 37.64 / 36.84
     - 20.36 / 20.76 / 21.25
   * - ss_cold
     - trtol 1, 2 ns
     - 211
     - 6.189
     - 0.6059
     - 42.73
     - 14.81
   * - ss_cold
     - trtol 7, 2 / 3 / 4 ns
     - 169 / 117 / 93
     - 6.177 / 6.267 / 6.312
     - 0.6061 / 0.6082 / 0.6080
     - 41.47 / 40.57 / 39.67
     - 14.51 / 14.65 / 15.08
   * - ff_cold
     - trtol 1, 2 ns
     - 212
     - 5.684
     - 0.7127
     - 42.27
     - 13.38
   * - ff_cold
     - trtol 7, 2 / 3 / 4 ns
     - 164 / 129 / 100
     - 5.679 / 5.737 / 5.780
     - 0.7129 / 0.7141 / 0.7131
     - 42.09 / 41.14 / 39.93
     - 13.34 / 13.39 / 13.78

Every run froze the same code as the unchanged deck and ran each trial
to the same end, early or full; the trials that ended early did so within
9 % of the same cycle. The steady amplitude stayed within 0.4 %, but the
peak drive fell by 0.4 to 3.0 % at 2 ns, 2.7 to 5.1 % at 3 ns and 5.5 to
7.2 % at 4 ns, and frozen_ms rose by up to 1.3 % at 3 ns. The peak drive
is the largest value of the motional current's mean square through two
1 us poles, a product at 50 MHz whose average depends on how the steps
fall on it. No candidate kept every figure within 1 % of the 2 ns run, so
the power-up keeps ngspice's default tolerance and 2 ns.

Hold after VALID
----------------

The run ends once VALID and AMP_LO have both been high for a hold time.
From the same four runs, held for five of the crystal's time constants
2 L1 / ESR (2.7 ms), the steady amplitude (the mean over the last 50 us)
was read as it stood at shorter holds:

=========== ========= ========= ========= =========
Hold        tt        ss_hot    ss_cold   ff_cold
=========== ========= ========= ========= =========
0.5 ms      +0.01 %   +0.05 %   -1.44 %   -0.52 %
1.0 ms      0.00 %    +0.01 %   -0.54 %   -0.10 %
1.5 ms      0.00 %    0.00 %    -0.13 %   -0.02 %
2.0 ms      0.00 %    0.00 %    -0.05 %   0.00 %
=========== ========= ========= ========= =========

The hold cannot change frozen_ms, the code, the trials or the drive peaks,
which all come before it: once AMP_LO has been seen high after the freeze
the check period is over, and the next watchdog period (8,000 cycles)
lies beyond any of these holds. The hold is now three time constants
(1.6 ms), which saves 1.1 ms of each 8.5 to 10.3 ms run.

The trip fit's slow triangles now start from where the hold node's mean
meets each threshold on the survey, instead of from the survey's flags,
which the ripple filters made late by about 0.1 Vpp. Steps of at most 4 ns
on its deck saved nothing (ngspice's truncation error already held them
near 1.5 ns: 101,810 points against 99,718 at 2 ns). The agreement's
transistor run now takes one sweep where it found the crossing, without a
second one for AMP_LO's state, which the comparison does not use.

The model bench now takes 7.5 to 7.8 minutes of wall time a corner with
the machine full, against the 5 CPU minutes aimed at. Its shares are the
power-up (28 to 34 %), the trip survey, triangles and steps (28 to 36 %),
the fit sweeps (15 to 20 %) and the transistor run at the frozen code (17
to 22 %). The comparisons above show that the power-up cannot be cut
further without moving a figure by more than 1 %; the other stages were not
compared at other settings.

Whole CI run
------------

One whole ``.ci/run`` on a fresh clone of the sources with the search
judged at the search's rate and START's early end (commit 66a6463), beside
the shared folder, with an empty HOME, ended SIGNOFF PASS on all four
configurations (spec 31 of 31, faults 4 of 4 and the DAC's layout fault) in
62.0 minutes of wall time and 402 minutes of user CPU time (24,136 s, from
``/usr/bin/time -v``): spec check 3,050 s and planted faults 558 s. For its
first five minutes two model runs of ``make model-records`` ran beside it.

The CPU time of each bench at each corner in that run is given below. For
the calibrated and model benches it is the bench's own count (cpu_s, the
user and system time of the script and of every simulation it ran); for the
decks it is the wall time of the run's folder, from its first file to its
last. Each deck is one single-threaded ngspice run, and at most eight ran
at once on the 8 cores, so that wall time bounds its CPU time; the two agree
within 1 % where both were taken.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 28

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Note
   * - calibrated (s)
     - 1034
     - 1159
     - 1088
     - 1197
     - 8 mismatch samples at tt: 864 to 969 s, 7,396 s in all
   * - system (s)
     - 911
     - 794
     - 977
     - 1136
     -
   * - model (s)
     - 742
     - 608
     - 615
     - 749
     -
   * - duty, 0.5 and 0.9 Vpp (s)
     - 144, 149
     - 167, 161
     - 176, 138
     - 182, 140
     - 10 samples at 0.5 Vpp at tt: 143 to 202 s, 1,705 s in all
   * - detector (s)
     - 346
     - 342
     - 342
     - 340
     -
   * - negres, startup, bufloop (s)
     - under 15 each
     -
     -
     -
     -
   * - flow (s)
     - 486
     -
     -
     -
     - two threads; wall time
   * - rtl, rules (s)
     - 17, 1
     -
     -
     -
     -

The calibrated bench took 11,874 s (198 CPU minutes), half of the run: a
nominal run now sweeps five or six codes and code 31's short ramp and runs
its trip levels and windows for both flags (about 230 s), and a mismatch
sample sweeps five codes and code 31 and runs the levels and windows for
AMP_LO (about 160 s). The whole circuit took 3,818 s, the model 2,714 s, the
duty bench 2,964 s and the detector 1,360 s. The planted faults took 558 s
of wall time, nearly all of it the detector fault's one model run at tt,
where it took 950 s with four.

This machine runs the same benches much slower than the one of the runs
above: the whole circuit took 794 to 1,136 s here against 498 to 591 s in
the 48.7-minute run, and the duty runs 138 to 202 s against 86 to 105 s,
on unchanged decks, about 1.75 times as long. Scaled by that factor, the
search with its new judgement costs roughly a sixth more than its earlier
bench, and the detector bench, without its slow windows, about 55 % less.
The run misses both bounds, 402 against 200 CPU minutes and 62.0 against
30 minutes, and ci_time stays in signoff/pending. What was tried, and what
each gave:

- the planted detector fault names a model row at tt alone
  (powerup_typical), one model run instead of four (faults 558 s);
- the detector bench's slow windows moved into the search bench, which
  crosses the trips at the search's rate anyway (342 s against 633 s at tt);
- the search's sweeps and the detector bench's step and ramp were measured
  against their figures (below), and none but a 1 us shorter settling held,
  which a model record then moved by 1.3 %, so none was kept;
- the search bench's detector runs take 3 ns steps (within 0.003 %).

A second whole run, on commit eea0249, whose sources differ from 66a6463's
in documents, one comment of the logic and two changes to the search
bench's code that left its trials at tt the same (79eb7ac and 7a8f03a),
with the same decks, ended SIGNOFF PASS on all
four configurations, and the table of the datasheet's section 6, printed
again by doc/tables.py from its folders, was the same line for line. It
took 37.4 minutes of wall time and 220 minutes of user CPU time (13,179 s,
system 158 s, from ``/usr/bin/time -v``): spec check 1,840 s and planted
faults 328 s. Each bench ran 1.4 to 2.0 times as fast as in the run above:
the calibrated bench took 558 to 658 s a corner and 474 to 492 s a mismatch
sample (6,265 s in all, 104 CPU minutes), the whole circuit 511 to 613 s,
the model 379 to 398 s, the detector 213 to 225 s and each duty run 86 to
102 s. It still misses both bounds, 220 against 200 CPU minutes and 37.4
against 30 minutes.

Search bench settings
---------------------

The search bench's drive sweeps were measured against their figures as the
model's step and hold were: each setting was run on copies of the bench's
sweep at codes 15 and 7 at tt, and the settings that held at code 12 at
ss_cold, and kept only if xout_pp, power_mw and drive_uw at the ESR
crossing each stayed within 1 % of the bench's own settings (8 us settling
after a 4 us soft start, a 12 us ramp, steps of at most 1.6 ns, windows of
10 cycles). The sweeps ran on the machine with up to eight other
simulations, so the CPU times below scatter by about 20 %; ngspice's own
count of Newton iterations, which the load does not move, gives the saving.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Setting
     - Largest change of a figure
     - Verdict
   * - Settling 7 us
     - +0.43 % (xout_pp, code 12, ss_cold); 2.4 to 6.1 % fewer iterations
     - held there; see below
   * - Settling 5 or 6 us
     - +1.6 to +1.8 % at ss_cold, and AMP_LO's state at the crossing flips
     - not kept
   * - Settling 4 us, soft start 2 or 3 us
     - within 0.6 % at tt, not run at ss_cold after the 5 us result
     - not kept
   * - Ramp 8 or 10 us
     - drive_uw +5.4 % and +2.4 % at code 7
     - not kept
   * - Steps of 1.8, 2.0 or 2.5 ns
     - power_mw -1.6 % at code 7 (1.8 ns), up to -5.3 % drive (2.5 ns)
     - not kept
   * - Windows of 5, 8 or 15 cycles
     - within 0.5 %, no simulation saved
     - not needed

A 7 us settling time then moved the transistor crossing of the 25 ohm model
record at ss_cold (code 6) by 1.3 % (``make model-records``), so the
sweeps keep 8 us. Code 7's figures move steadily with the ramp's speed
(drive_uw -4.3 % with an 18 us ramp), so at the lowest codes the sweep's
crossing is not independent of the ramp; at codes 12 and 15 it moves by
about 0.5 %.

The detector bench's two speed-ups were compared in the same way, at tt and
ss_cold with its slow windows removed: steps of 2 ns halved its CPU again but
moved envelope_error_pct by 2.3 points, ripple_mv by 9.2 % and the fast
ramp's hysteresis by 1.9 %, and a ramp that starts at 0.40 or 0.45 Vpp
moved ivdda_ua by 1.1 to 2.2 %, so the bench keeps 1 ns and its ramp. With
its slow windows gone it took 342 s at tt and 354 s at ss_cold against 633
and 654 s before, on the same loaded machine, every remaining figure the
same to the printed digit.

The search bench's detector runs (the trip levels and the slow windows,
driven by code 15's waveform) were run at tt at steps of 2, 3 and 4 ns. At
3 ns AMP_LO's rise and fall moved by 0.003 % and the hold levels by
0.02 mV at VPK; at 4 ns the rise moved by 0.16 % and a hold level by
0.5 mV. The bench takes 3 ns.
