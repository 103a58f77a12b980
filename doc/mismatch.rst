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
2.67 mV in the sign-off run of commit 5f64e96.

Start-up and wake on fixed seeds
--------------------------------

``make seeds`` (``signoff sim sweeps/seeds.toml startup wake --corner tt,slow_cold --samples 20``)
runs the whole macro on the schematics with 20 fixed mismatch seeds at tt and at slow_cold, through
the startup bench (50 us supply ramp with the clock running) and the wake bench (PD falling at
2 us). Every one of the 80 runs went through to its end and every sample met its rows. The figures
are from that run on the working tree of commit 8f551fe, under the trapezoidal rule, in about 100
minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt, 20 seeds
     - slow_cold, 20 seeds
   * - VREF after the ramp, V (startup, 0.485 to 0.515)
     - 0.49417 to 0.50530
     - 0.49775 to 0.50837
   * - READY less settling after the ramp, us (ready_after_settle_ramp, at least 0)
     - 8.51 to 8.53
     - 8.40 to 8.47
   * - VREF settled after PD falls, us (wake_settle, at most 15)
     - 3.67 to 3.73
     - 4.16 to 4.35
   * - READY after PD falls, us (wake_ready, at most 15)
     - 11.26
     - 11.70 to 11.76
   * - READY less settling after PD falls, us (ready_after_settle, at least 0)
     - 7.53 to 7.60
     - 7.36 to 7.60

No seed failed to start, settled late or lost its operating point. The sigma of VREF over these
20 seeds is 3.3 mV at tt and 3.0 mV at slow_cold, within the standard error of 20 samples of the
dc bench's 2.9 mV.

GOOD's thresholds
-----------------

``make supervisor-mismatch`` runs the window bench with every device's mismatch on, at tt and
slow_cold, on 200 fixed seeds each, four runs at a time (``SUPERVISOR_CORES=4``, commit afc1d7c,
about 20 minutes beside the crossings run). Each sample gives GOOD's rising threshold (a DC sweep
up from the core running at 0.9 V) and its falling threshold (a sweep down from the corner's
supply). The table is over the samples whose sweeps stayed in the working state, read from the
samples' logs.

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
     - 197
     - 1.0341
     - 7.58
     - 1.0125
     - 1.0535
   * - tt
     - falling
     - 197
     - 1.0188
     - 7.37
     - 0.9975
     - 1.0375
   * - slow_cold
     - rising
     - 189
     - 1.0444
     - 7.11
     - 1.0245
     - 1.0625
   * - slow_cold
     - falling
     - 189
     - 1.0272
     - 6.81
     - 1.0085
     - 1.0445

The window rows of the macro take 3 sigma of the larger rising sigma, 22.7 mV, so the rising
threshold must lie within 0.973 to 1.057 V. The least falling threshold over both corners is
0.9975 V, above 0.95 V.

Fourteen samples are left out, and the pending list holds them. Three stopped without an
operating point (slow_cold 20, 42 and 54). In four the sweep down from the working point held
VREF 55 to 183 mV off while GOOD was high (tt 91 and 190, slow_cold 44 and 110). Sample tt 91
starts at VREF 0.553 V and moves at 1.18 V to a second DC state at 0.393 V with X1 where it was
(0.577 V), and the supervisor follows VREF's copy, so it reads a good supply. In seven the sweep
up started at 0.9 V with GOOD already high (slow_cold 63, 75, 76, 95, 97 and 193, tt 39). No
transient of these seeds has been run, so whether the macro reaches these states from power-up or
from a wake is not known. sweeps/window_table.py prints the table over every sample that has both
thresholds and no error line, which keeps the seven and the four in (rising sigma 15.4 mV at tt and
26.2 mV at slow_cold).
