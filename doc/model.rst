Error model
===========

The model in ``embergap/model.py`` solves the core's three branches with the parts that the block
benches measured at one corner, and gives VREF over temperature and the untrimmed sigma. It is the
tool for records that are too long for transistors, such as the 2000-sample yield below.

Equations
---------

M1 drives X1, where Q1, R3A and the start-up's sense unit share the branch current I. M2 drives
m2 I into X2, where R3B takes X2 / R3B and the rest flows through R1 into Q2. The amplifier holds
X2 at X1 + e, where e is its input error. M3 drives m3 I into R4.

.. code-block:: text

   I      = IQ1 + VBE1(IQ1) / R3A + Isense
   m2 I   = IR1 + X2 / R3B
   X2     = X1 + e = VBE2(IR1) + IR1 R1
   VREF   = m3 I R4

With equal legs, ideal mirrors, no sense current and e = 0, this is the familiar
VREF = R4 (ΔVBE / R1 + VBE1 / R3) with ΔVBE = NF VT ln 8 at equal cluster currents. The model
solves the equations as they stand, so NF, the clusters' real current ratio and the mirrors' output
conductance come in with the measured parts. An input error moves VREF by R4 / (R_X2 - R_X1), where
R_X1 = re1 || R3A and R_X2 = (R1 + re2) || R3B with re = NF VT / I taken from the cluster curves.
The model prints this gain beside the offset bench's own figure.

The untrimmed sigma is the root sum of squares of each part's share. A share is the part's sigma
times VREF's sensitivity to it, which the model takes by solving again with the part moved up and
down:

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma
   * - Q1, Q2
     - relative IS of one npn13G2 unit over the root of the cluster's units
   * - M1, M2, M3
     - relative drain current of one PMOS source at the working gate voltage
   * - amplifier
     - input offset of one eg_amp at the working point
   * - R1, R3A, R3B, R4
     - relative value of one rppd segment over the root of the resistor's segments

Block benches
-------------

The model bench (``python3 -m embergap.model_bench``, bench ``model`` in the sign-off
configuration) runs at each corner through the corner's header and the cells' netlists, so with
eg_core and eg_amp as signoff extracted them. Its decks are in ``benches/model``.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - clusters
     - eg_core with its sources off: X1, X2 and VREF forced at five currents from 3.5 to 8 uA, and
       at 0.2 and 0.4 uA for the R3 legs, over -40 to 85 C in 5 C steps. It gives VBE1(IQ1),
       VBE2(IR1), R1, R3A, R3B and R4 at every temperature.
   * - macro
     - the four leaves with the enables held, over the same temperatures: the transistor VREF
   * - sources
     - eg_core's sources with the drains held at the model's first-pass X1, X2 and VREF, the gate
       swept, at -40, 25 and 85 C: the mirror ratios where M1 carries the branch current, the
       working gate voltage, and the current that the start-up's sense draws from X1
   * - mismatch
     - 100 copies each of one npn13G2 unit, one PMOS source and one rppd segment, and 30 copies
       of eg_amp, with the kit's mismatch sections, at the corner's own temperature

The bench prints ``error_mv``, the largest difference between the model's and the transistors'
VREF over temperature, for the row model_agreement, then the model's and the transistors' VREF at
the corner's temperature, the sigmas and each part's share. The amplifier's systematic input error
is left at zero in the model, because the transistor runs put X2 within 0.03 mV of X1 at every
temperature (about 0.15 mV of VREF).

Agreement and sigma
-------------------

The figures below are from ``make yield`` at commit aebe8da (run folder build/yield), with eg_core
and eg_amp extracted. The transistor vref_sigma is the row's 50-sample figure from the CI run of
commit 5f64e96, and the split by device group is the 500-sample ``make mismatch-split`` record on
the schematics (Mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference over -40 to 85 C (mV)
     - Model VREF (V)
     - Transistor VREF (V)
     - Input error gain
     - Start-up sense on X1 (nA)
   * - tt (27 C)
     - 0.136
     - 0.49924
     - 0.49930
     - 4.99
     - 6.7
   * - slow_cold (-40 C)
     - 0.055
     - 0.50208
     - 0.50214
     - 5.00
     - 3.3
   * - fast_hot (85 C)
     - 0.145
     - 0.49668
     - 0.49666
     - 4.98
     - 10.0

The row model_agreement (at most 1.5 mV) is met at every corner with about ten times margin. The
offset bench's own gain, 4.96 to 4.98 in the CI run of 5f64e96, agrees with the model's.

.. list-table:: Shares of the untrimmed sigma, mV, make yield at aebe8da
   :header-rows: 1

   * - Part
     - slow_cold
     - fast_hot
     - 500-sample split at tt
   * - Q1 and Q2
     - 1.65
     - 2.57
     - 2.34
   * - M1, M2, M3
     - 0.45
     - 0.93
     - 1.03
   * - amplifier
     - 1.49
     - 1.51
     - 1.49
   * - R1, R3A, R3B, R4
     - 0.67
     - 0.74
     - 0.79
   * - total
     - 2.37
     - 3.22
     - 2.92

In that run the tt sample of the 30 amplifier copies went wrong: their sweep in 0.5 mV steps left
several copies in wrong states, and the amplifier's share read 0.0015 mV. The sweep now steps
0.15 mV (commit ad65b60), as in the earlier hand runs, which gave 0.245 mV of offset sigma and a
1.22 mV share at tt. The tt figures of the sigma are therefore taken from the CI run below. The PMOS source copies
read 0.046 to 0.097% of drain-current sigma in this run, against 0.12 to 0.14% in the hand runs
of the same deck before the resistor copies were added. That difference is not explained yet and
is listed, so the sources' share here may be low.

Yield
-----

``make yield`` runs the model bench at the three corners and then draws 2000 fixed-seed samples a
corner from the model (``python3 -m embergap.yield_run build/yield/spec 2000 doc/yield.png``). A
sample is the model's VREF plus every part's share times its own normal draw, and it passes inside
0.5 V +/-1.5% (0.4925 to 0.5075 V). The run at commit aebe8da gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model VREF (V)
     - Model sigma (mV)
     - Inside the window
     - Yield
   * - tt
     - 0.49924
     - 2.33
     - 1999 of 2000
     - 99.95%
   * - slow_cold
     - 0.50208
     - 2.37
     - 1978 of 2000
     - 98.90%
   * - fast_hot
     - 0.49668
     - 3.22
     - 1819 of 2000
     - 90.95%

The tt row of this run lacks the amplifier's share (see above), so it reads high. fast_hot sits
3.3 mV below the centre with the largest sigma, and sets the yield of the untrimmed macro.

.. image:: yield.png

Fault seven_clusters
--------------------

``make seven-clusters`` applies the patch to a copy of the project at commit aebe8da, rebuilds
the netlists, the layout and the extracted core, and runs the model and tc benches at tt. Q2 then
has 252 units (read by the model bench from the extracted netlist), and:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Clean (make yield, aebe8da)
     - seven_clusters
   * - transistor VREF at 27 C (V)
     - 0.49930
     - 0.48438
   * - model VREF at 27 C (V)
     - 0.49924
     - 0.48434
   * - largest model difference (mV)
     - 0.136
     - 0.137
   * - box TC (ppm/C)
     - 15.0 (CI run of 5f64e96)
     - 122.7

The model's VREF falls by 14.9 mV with the transistors', because it reads the faulty Q2 through
its bench, and the tc row (at most 60 ppm/C) catches the fault. In CI the fault's entry reruns tc
at the three corners.
