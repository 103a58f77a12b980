Mismatch
========

VREF sigma by device group
--------------------------

The untrimmed sigma of VREF was split by device group on the schematics at tt. ``make
mismatch-split`` runs the dc bench on 500 fixed mismatch samples once with every device's
mismatch on, and once more for each group with that group's mismatch switched off (the kit's
``mm_ok=0`` on its instances). A group's share is the root of the difference of the squares of
the two sigmas. The runs below are those of ``make mismatch-split`` on the working tree of this
revision (about 28 minutes on 8 cores).

.. list-table::
   :header-rows: 1

   * - Device group
     - Sigma with the group off (mV)
     - Share of the sigma (mV)
     - Budget (mV)
   * - none (all mismatch on)
     - 2.918
     -
     - 2.8
   * - Q1 and Q2 clusters
     - 1.746
     - 2.338
     - 2.2
   * - M1, M2 and M3
     - 2.732
     - 1.025
     - 1.0
   * - input pair MN1, MN2
     - 2.573
     - 1.376
     - 
   * - load pair MP1, MP2
     - 2.863
     - 0.562
     - 
   * - R1, R3A, R3B and R4
     - 2.811
     - 0.785
     - 0.4
   * - input and load pairs together
     -
     - 1.487
     - 1.4
   * - root sum of squares of the shares
     -
     - 3.057
     - 2.8

The samples of two runs do not track each other: sample by sample, the difference between the all-on
run and the run without the bipolars' mismatch has a sigma of 2.94 mV (read from the same runs'
sample logs), not the 2.34 mV of their share, so switching a group off changes the draws of the
devices that stay on. The two sigmas of a share are therefore independent estimates, each with about
3% standard error from 500 samples, which is why the shares add up to 3.06 mV against the 2.92 mV
measured. The bipolar clusters and the input pair lead, as the budget expected. The resistors come
out at about 0.8 mV against the 0.4 mV budgeted, and the whole stays well inside the specification's
4 mV. The vref_sigma row in CI draws the first 50 of these seeds, on the extracted core, and gave
2.53 mV in the CI run of commit 9d0fb37, before the quiet output, and 3.16 mV in the CI run of
commit 3864688, with it.

Start-up and wake on fixed seeds
--------------------------------

``make seeds`` (``signoff sim sweeps/seeds.toml wake --corner tt,slow_cold,fast_hot --samples 20``)
runs the whole macro's wake with the quiet output (eg_filter) on 20 fixed mismatch seeds at each of
tt, slow_cold and fast_hot, every leaf on its schematic, and counts how often GOOD falls between
its first rise and READY (good_drops), since each fall resets the sequencer's count and clamps
VREF again (design review, V10). VREF's final value is the operating point of the same netlist
after READY. It was run three times on the same circuit, with three numerical settings, because
runs stopped with 'timestep too small' (Design notes, The wake under the trapezoidal rule):

- Gear at reltol 1e-4 (the wake deck's own option, netlists and benches of commit 6122aa0, ``-j
  6``, 47 minutes): all 60 runs went through and every seed met every row. The table below is
  from this run.
- Gear at the default tolerance, the setting that CI now uses (commit c7760e7, where the wake deck
  asked for Gear itself, ``-j 6``): 57 runs went through with no fall of GOOD and READY at 11.83
  us at most; three fast_hot seeds (4, 5 and 9) stopped, at 2.001 us on EN at PD's fall and at
  2.275 and 2.277 us in a Q1 unit during the kick. Those three decks ran through by hand at reltol
  1e-4 (settling 5.79 to 5.84 us, READY 11.20 us, no fall of GOOD).
- The trapezoidal rule damped by xmu 0.4 (commit 25ae4ec, ``-j 8``, 8 minutes): 59 runs went
  through with no fall of GOOD and READY at 11.83 us at most; slow_cold seed 12 stopped at 2.576
  us at the supervisor's node VS, and stopped at the same instant by hand under Gear at reltol
  1e-4 and under every other method tried, although it had gone through in the first run above.

.. list-table:: make seeds with Gear at reltol 1e-4, 60 of 60 runs
   :header-rows: 1

   * - Figure (row)
     - tt, 20 seeds
     - slow_cold, 20 seeds
     - fast_hot, 20 seeds
   * - VREF's final value, V
     - 0.49477 to 0.50756
     - 0.49748 to 0.50795
     - 0.49083 to 0.50562
   * - VREF settled after PD falls, us (wake_settle, at most 15)
     - 6.44 to 6.50
     - 7.99 to 8.04
     - 5.79 to 5.86
   * - READY after PD falls, us (at most 13 here, 15 in the row wake_ready)
     - 11.26 to 11.33
     - 11.76 to 11.83
     - 11.20
   * - READY less settling, us (ready_after_settle, at least 0)
     - 4.81 to 4.85
     - 3.73 to 3.82
     - 5.34 to 5.41
   * - VREF's step when the bypass opens, mV (bypass_step, within 0.2)
     - -0.081 to -0.051
     - +0.050 to +0.055
     - -0.128 to -0.078
   * - GOOD's falls between its first rise and READY (at most 0)
     - 0
     - 0
     - 0

In none of the runs that went through did GOOD fall before READY, so no seed restarted the count.
READY follows GOOD's first rise by the synchroniser and the 160 periods, so its spread is one or
two clock periods. The three settings agree on the figures of the seeds that all of them ran, to
within the step's -0.197 mV at one fast_hot seed under the damped trapezoidal rule. A run that
stopped gave no figure, and make seeds under Gear at the default tolerance is not yet clean at
fast_hot: the numerical stop is open (pending list).

The start-up on seeds (``make seeds-startup``: the startup bench, 50 us supply ramp with the clock
running, 20 seeds at tt and at slow_cold) was last run on the working tree of commit 8f551fe,
before the centring and the quiet output, and has not been rerun: VREF after the ramp 0.49417 to
0.50530 V at tt and 0.49775 to 0.50837 V at slow_cold, READY 8.40 us or more after settling, no
seed failing to start.

GOOD's thresholds
-----------------

``make supervisor-mismatch`` runs the window bench with every device's mismatch on, at tt,
slow_cold and fast_mos_slow_passives_cold (ff, 1.08 V, -40 C, wcs passives and bipolars, where the
dropout detector comes closest to the comparator), on 200 fixed seeds each, eight runs at a time
(commit 1968b05, schematics, 31 minutes, 242 minutes of CPU time). Each sample gives GOOD's rising
threshold (a DC sweep up from the core running at 0.9 V) and its falling threshold (a sweep down
from the corner's supply). The table is over the samples whose sweeps stayed in the working state,
read from the samples' logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Samples
     - Mean (V)
     - Sigma (mV)
     - Least (V)
     - Greatest (V)
   * - tt
     - rising
     - 198
     - 1.0331
     - 8.55
     - 1.0035
     - 1.0525
   * - tt
     - falling
     - 198
     - 1.0179
     - 8.33
     - 0.9885
     - 1.0365
   * - slow_cold
     - rising
     - 189
     - 1.0448
     - 8.38
     - 1.0165
     - 1.0655
   * - slow_cold
     - falling
     - 189
     - 1.0277
     - 8.10
     - 1.0005
     - 1.0465
   * - fast_mos_slow_passives_cold
     - rising
     - 184
     - 1.0437
     - 8.53
     - 1.0145
     - 1.0645
   * - fast_mos_slow_passives_cold
     - falling
     - 184
     - 1.0267
     - 8.33
     - 0.9975
     - 1.0455

GOOD rises under 1.08 V in every sample of the table, at most 1.0655 V, and its mean plus 3 sigma is
1.0699 V at slow_cold and 1.0693 V at fast_mos_slow_passives_cold. The window rows of the macro take
3 sigma of the largest rising sigma, 25.7 mV, so the rising threshold must lie within 0.976 to 1.054
V. The least falling threshold is 0.9885 V, above 0.95 V. The rising sigmas are 1.0 to 1.3 mV larger
than in the previous run of this target (7.58 mV at tt and 7.11 mV at slow_cold on commit afc1d7c,
with the supervisor before the dropout detector's mend), so the sweep's own row good_rise_sigma,
which holds the 7 mV that the plan sized the window with, is missed and stands in the pending list.

Twenty-nine samples are left out of the table. Ten stopped without a figure (tt 193; slow_cold 4,
39, 69 and 193; fast_mos_slow_passives_cold 71, 138, 157, 162 and 170), on an operating point that
fell back to a transient one and landed off the working point or failed. In ten the sweep down held
VREF 24 to 489 mV off while GOOD was high (slow_cold 112 and 120; fast_mos_slow_passives_cold 34,
80, 81, 94, 117, 129, 143 and 171), the second DC state with VREF near 0.39 V described below. In
nine the sweep up, which starts from a fresh operating point at 0.9 V, read GOOD rising at 0.9045 to
0.9775 V (tt 38; slow_cold 22, 34, 82, 96 and 183; fast_mos_slow_passives_cold 27, 47 and 64).
sweeps/window_table.py prints the table over every sample that has both thresholds and no error
line, which keeps the last two groups in (rising sigma 11.25, 22.93 and 31.34 mV at tt, slow_cold
and fast_mos_slow_passives_cold).

Fourteen of the left-out samples were put through the 1 ms ramp and the 1 ms fall of eg_analog
(sweeps/outliers.py on the nominal decks of ``signoff sim sweeps/outliers.toml ramp fall --corner
fast_mos_slow_passives_cold,slow_cold``, commit 1968b05 with the configuration under Gear):
fast_mos_slow_passives_cold 27, 34, 47, 64, 80, 129, 138, 143 and 171, and slow_cold 22, 96,
112, 120 and 183. On the ramp GOOD first rose at 1.0336 to 1.0546 V with VREF within 0.070 mV, and
on the fall it last read high at 1.0150 to 1.0358 V with VREF within 0.070 mV. The fall of
slow_cold 22 stopped with 'timestep too small' in a Q1 unit at 0.446 ms, a failed run. So the
states of their DC sweeps are DC solutions that these transients did not reach. The other fifteen
were not run in transients.

The outlying samples in transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make outliers`` puts each of the fourteen outlying samples of the run on commit afc1d7c through
three supply transients of eg_analog without the clock, with PD low: the 1 ms ramp from zero (ramp
bench), the 1 ms fall to zero after the core has settled (fall bench), and a slow dip (dip bench:
down from the corner's supply to 0.9 V over 1 ms, held for 100 us, and back over 1 ms). It runs the
window bench again as well. sweeps/outliers.py reruns the nominal decks of ``signoff sim
sweeps/outliers.toml`` with the seed and the kit's mismatch sections of each sample, so the draws
are those of the supervisor-mismatch run on the same netlists. The record below was made on the
netlists of commit 20792e4, whose start-up is that of today and whose supervisor had the dropout
detector before its mend. The core's R4 has four more segments since then, which shifts every later
draw, so the same sample numbers on today's netlists are other samples.

.. list-table::
   :header-rows: 1

   * - Sample
     - GOOD rises, ramp (V)
     - GOOD falls, fall (V)
     - GOOD falls, dip (V)
     - GOOD rises, dip (V)
     - VREF error while GOOD is high, worst of three (mV)
   * - tt 39
     - 1.0302
     - 1.0130
     - 1.0134
     - 1.0296
     - 0.117
   * - tt 91
     - 1.0282
     - 1.0112
     - 1.0116
     - 1.0275
     - 0.042
   * - tt 190
     - 1.0419
     - 1.0255
     - 1.0259
     - 1.0413
     - 0.077
   * - slow_cold 20
     - 1.0400
     - 1.0203
     - 1.0208
     - 1.0392
     - 0.070
   * - slow_cold 42
     - 1.0471
     - 1.0285
     - 1.0290
     - 1.0463
     - 0.064
   * - slow_cold 44
     - 1.0472
     - 1.0284
     - 1.0289
     - 1.0465
     - 0.062
   * - slow_cold 54
     - 1.0539
     - 1.0344
     - 1.0349
     - 1.0531
     - 0.052
   * - slow_cold 63
     - 1.0431
     - 1.0236 (reltol 1e-4)
     - 1.0242
     - 1.0423
     - 0.099
   * - slow_cold 75
     - 1.0444
     - 1.0252
     - 1.0256
     - 1.0436
     - 0.056
   * - slow_cold 76
     - 1.0388
     - 1.0191
     - 1.0196
     - 1.0380
     - 0.132
   * - slow_cold 95
     - 1.0416
     - 1.0233
     - 1.0237
     - 1.0409
     - 0.051
   * - slow_cold 97
     - 1.0386
     - 1.0200
     - 1.0205
     - 1.0377
     - 0.094
   * - slow_cold 110
     - 1.0474
     - 1.0282
     - 1.0287
     - 1.0466
     - 0.046
   * - slow_cold 193
     - 1.0534
     - 1.0338
     - 1.0343
     - 1.0525
     - 0.061

Every sample's thresholds lie inside GOOD's window rows of that time (rising 0.973 to 1.057 V,
falling at least 0.95 V) on every transient, and VREF stays within 0.132 mV of its value while GOOD
is high, against 1 mV. On the dip GOOD falls near 1.02 V and rises again near 1.04 V, so none of the
samples keeps GOOD high at 0.9 V when the supply comes down to it, and none rises at 0.9 V on the
way back or on the ramp. The fall of slow_cold 63 stopped with 'timestep too small' in the
supervisor's VS node at 0.454 ms (supply near 0.75 V) under the trapezoidal rule at the default
tolerance, a failed run. The same deck with reltol 1e-4 went through and gives the figure in the
table.

On the window bench's DC sweeps the same samples went through, apart from four slow_cold samples.
With the trapezoidal rule, slow_cold 20 measured no rising threshold, and 63, 76 and 97 failed their
operating point ('transient op failed, timestep too small'). With Gear, as in the
supervisor-mismatch run, 20, 76 and 97 read a rising threshold of 0.9015 to 0.9025 V from the sweep
that starts at 0.9 V, and 63 stopped at 0.802 V in a Q1 unit. tt 91, 190 and slow_cold 44 and 110
kept VREF within 0.050 mV on the sweep down, slow_cold 42 and 54 found their operating points, and
tt 39 and slow_cold 75, 95 and 193 read rising thresholds of 1.0295 to 1.0525 V. So the states that
the DC sweeps found are solutions of the DC equations that no transient of these samples reached,
from power-up, on a fall or on a dip to 0.9 V, and the pending row on them is closed.