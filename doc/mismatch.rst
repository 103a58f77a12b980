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
