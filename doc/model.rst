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

FIGURES_MODEL

Yield
-----

FIGURES_YIELD

Fault seven_clusters
--------------------

FIGURES_SEVEN
