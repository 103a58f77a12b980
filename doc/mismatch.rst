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
4 mV. The vref_sigma row in CI draws the first 50 of these seeds, on the extracted core.
