Error model
===========

The model in ``embergap/model.py`` solves the core's three branches with the parts that the block
benches measured at one corner, and gives VREF over temperature, the untrimmed sigma and the noise
at VREF. It is the tool for records that are too long for transistors, such as the 2000-sample
yield below.

Equations
---------

M1 drives X1, where Q1, R3A and the start-up's sense unit share the branch current I. M2 drives
m2 I into X2, where R3B takes X2 / R3B and the rest flows through R1 into Q2. The amplifier holds
X2 at X1 + e, where e is its input error. M3 drives m3 I into R4 through its cascode MC, whose
follower holds M3's drain near X1, so m3 is the current that reaches R4 with M3's drain where the
cascode puts it.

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
     - eg_core with its sources off: X1, X2 and VREF forced at five currents from 3 to 9 uA, and
       at 0.4 and 0.2 uA for the R3 legs, over -45 to 85 C in 10 C steps, each sweep starting at
       the temperature where the last one ended. It gives VBE1(IQ1), VBE2(IR1), R1, R3A, R3B and
       R4 at every temperature. The cascode's gate and the follower's mirror node are held at
       ground, so MC is on and M3's drain follows VREF.
   * - sources
     - eg_core's sources with the drains held at the model's first-pass X1, X2 and VREF, the gate
       swept from 0.3 to 0.6 V below the supply, at -45, -5, 25, 55 and 85 C: the mirror ratios
       where M1 carries the branch current, and the working gate voltage
   * - sense
     - eg_startup alone with its sense unit at the model's X1, at the same temperatures: the
       current that the sense draws from X1
   * - macro
     - the four leaves with the enables held, from -40 to 85 C in 5 C steps, both sweeps starting
       at 25 C from the model's working point: the transistor VREF
   * - mismatch
     - 100 copies each of one npn13G2 unit, one PMOS source and one rppd segment, and 30 copies
       of eg_amp, with the kit's mismatch sections, at the corner's own temperature
   * - noise_blocks
     - one eg_amp with its output held at the gate voltage, one PMOS source, one rppd segment at
       each resistor's current and one unit of each cluster at its unit current, each with a
       .noise run from 10 Hz to 100 kHz at the corner's own temperature
   * - noise
     - the four leaves set up as the noise bench: .noise at VREF with 2 pF on it

The model's curve at the transistor temperatures takes each part interpolated between the two
nearest points of the 10 C grid. In a trial at tt on the run below, the clusters deck on a 5 C
grid moved the model's curve by at most 4 uV.

M1's and M2's currents are what VX1 and VX2 no longer supply once the gate is on. M3's current is
VREF / R4 plus what VOUT still supplies, which is the current that reaches R4 through the cascode.
Taking it, too, as the change from the off point read 0.1% low, because the off point's VREF
current holds M3's own leakage through the cascode, while R4's slope leaves it out.

The source and segment copies take their sizes from eg_core's netlist. A source copy repeats
M1's devices as the netlist has them (one 80/10 um device with 8 fingers in the schematic, eight
10/10 um devices in the extracted core), and a segment copy takes the one size that every rppd of
eg_core has. The bench fails when M1 or that one size cannot be found. R4 is read as a slope, so a
network of identical segments in it needs no change.

Every deck except the two .noise decks solves with KLU at reltol 1e-6 and a current tolerance
(abstol) of 10 pA. At the default 1 pA, Newton did not settle on the off sources' fingers of the
extracted core, and the sweeps fell into gmin and source stepping, with Sparse as with KLU. The
follower's nodes, which only leakage holds while the sources are off, are held by sources in the
clusters deck and by 1 ohm pins in the sources deck's off point, which the gate sweep opens to
1e15 ohm. ``make model-solver-check`` runs the bench with KLU and again with Sparse
(``EMBERGAP_MODEL_SOLVER=sparse``) at the three corners and prints each deck's largest difference
at VREF. At commit dbde369 (run folders build/model3 and build/model3_sparse) the two agreed to
0.01 uV on the clusters, sources, sense and mismatch decks and to 0.48 to 0.56 uV on the macro
deck and the model's curve at the three corners, against a limit of 10 uV.

The bench prints ``error_mv``, the largest difference between the model's and the transistors'
VREF over temperature, for the row model_agreement, then the model's and the transistors' VREF at
the corner's temperature, the sigmas and each part's share, and the noise figures below for the
row model_noise. ``stepping_lines`` counts the lines of its decks' logs that tell of gmin or source
stepping or a transient operating point. The row model_stepping holds it at zero, and it is met
at the three corners. Q1, held below about 0.5 V at 55 C and above, fails Newton's first iteration
from its junctions' first guess, so every analysis of the sources deck sweeps X1 down from 0.6 V to
the model's voltage and keeps the last row, and the noise deck's nodeset holds only the gate
(Design notes, Stepping left at fast_hot). The amplifier's systematic input error is left at zero in
the model, because the transistor runs put X2 within 0.03 mV of X1 at every temperature (about
0.15 mV of VREF).

Agreement and sigma
-------------------

The figures below are from the model bench of ``make yield`` at commit cc50f7b (run folder
build/yield), with eg_core (R4 at 47.6 units) and eg_amp extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference over -40 to 85 C (mV)
     - Model VREF (V)
     - Transistor VREF (V)
     - Input error gain
     - m3
     - Start-up sense on X1 (nA)
   * - tt (27 C)
     - 0.163
     - 0.50044
     - 0.50050
     - 4.95
     - 1.0009
     - 0.37
   * - slow_cold (-40 C)
     - 0.085
     - 0.50194
     - 0.50202
     - 4.95
     - 0.9999
     - 0.27
   * - fast_hot (85 C)
     - 0.215
     - 0.49782
     - 0.49763
     - 4.94
     - 1.0022
     - 0.34

The row model_agreement (at most 1.5 mV) is met at every corner. When M3 got its cascode the
difference grew from 0.145 to 1.085 mV, with the model about 0.5 mV low at every temperature and
lower still when hot. The cause was M3's current taken as the change from the off point, as
described above. The slope of m3 over temperature now comes from five source temperatures, and
the difference stays within 0.22 mV, inside the 0.5 mV that we aim at.

.. list-table:: Shares of the untrimmed sigma, mV, at the corner's temperature
   :header-rows: 1

   * - Part
     - tt
     - slow_cold
     - fast_hot
   * - Q1
     - 1.84
     - 1.41
     - 2.21
   * - Q2
     - 0.58
     - 0.45
     - 0.70
   * - M1, M2, M3
     - 1.15
     - 1.39
     - 1.00
   * - amplifier
     - 1.63
     - 1.62
     - 1.64
   * - R1, R3A, R3B, R4
     - 0.67
     - 0.65
     - 0.71
   * - total
     - 2.86
     - 2.67
     - 3.09

The PMOS source copies read 0.118, 0.142 and 0.103% of drain-current sigma at tt, slow_cold and
fast_hot. Copies of the source alone at the same gate and drain voltages, 400 of them with the
kit's mismatch sections, read 0.108 to 0.117, 0.130 to 0.140 and 0.095 to 0.102% (one 80/10 um
device with 8 fingers, or eight 10/10 um devices), and the kit's sigmas (2.2 mV um on the
threshold, 0.33% um on the current factor, over the root of 800 um2) with each corner's gm/I of
14.4, 17.3 and 12.5 per volt give 0.113, 0.135 and 0.098%. The sources' sigma falls when hot
because gm/I falls. The present figures are therefore right. The make yield run of commit aebe8da
read 0.046 to 0.097%, and that run was not repeated here. Its fast_hot figure fits the kit's, and
its tt operating point had left the amplifier copies in wrong states, which may have moved the
source copies as well.

Noise
-----

The model takes each unit part's density from the noise_blocks deck and carries it to VREF through
the sensitivities that give the sigma:

.. list-table::
   :header-rows: 1

   * - Part
     - Density from the block run
     - As a relative change
   * - amplifier
     - input-referred voltage, through the input error gain
     - volts at the input
   * - M1, M2, M3
     - drain-current noise of one source
     - over its drain current
   * - R1, R3A, R3B, R4
     - voltage across one segment at that resistor's current
     - over the segment's voltage and the root of the resistor's segments
   * - Q1, Q2
     - voltage across one current-fed unit
     - over NF VT (a relative IS) and the root of the cluster's units

The parts are independent, so the density at VREF is their root sum of squares, and the rms is its
integral from 10 Hz to 100 kHz with each interval taken as a power law. The model's density follows
the transistors' within 0.7% up to 10 kHz. At 100 kHz it reads 1.8% (tt) to 4.2% (fast_hot) high,
because the model's sensitivities are taken at DC and the transistors' density begins to fall
there. The row model_noise holds the model's rms within 10% of the transistors'.

.. list-table:: Noise at VREF from 10 Hz to 100 kHz, uVrms, make yield at commit cc50f7b
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Difference
     - M2
     - amplifier
     - M3
     - R1
     - M1
   * - tt
     - 122.6
     - 121.6
     - 0.8%
     - 75.7
     - 66.4
     - 48.3
     - 29.5
     - 27.4
   * - slow_cold
     - 116.9
     - 116.0
     - 0.8%
     - 77.4
     - 54.0
     - 49.4
     - 27.1
     - 28.0
   * - fast_hot
     - 126.6
     - 124.5
     - 1.6%
     - 73.0
     - 76.5
     - 46.6
     - 30.8
     - 26.4

The model bench's noise deck is set up as the noise bench, and before the centring of R4 (commit
dbde369) the two printed the same 122.58 uVrms at tt. M2 and the amplifier lead the noise, as they lead the sources' and the amplifier's
shares of the sigma.

Yield
-----

``make yield`` runs the model bench at the three corners and then draws 2000 fixed-seed samples a
corner from the model (``python3 -m embergap.yield_run build/yield/spec 2000 doc/yield.png``). A
sample is the model's VREF plus every part's share times its own normal draw, and it passes inside
0.5 V +/-1.5% (0.4925 to 0.5075 V). The run at commit cc50f7b, with R4 at 47.6 units, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model VREF (V)
     - Model sigma (mV)
     - Inside the window
     - Yield
   * - tt
     - 0.50044
     - 2.86
     - 1981 of 2000
     - 99.05%
   * - slow_cold
     - 0.50194
     - 2.67
     - 1957 of 2000
     - 97.85%
   * - fast_hot
     - 0.49782
     - 3.09
     - 1920 of 2000
     - 96.00%

Each part's share of the sigma is in the table of shares above. Q1 and the amplifier lead at every
corner, and the sources come third (second at slow_cold, where their gm/I is highest). With the
window at 7.5 mV, a centred normal part passes 99.1% of the time at 2.86 mV and 98.5% at 3.09 mV,
so the rest of the loss at slow_cold and fast_hot is the 1.9 and 2.2 mV that their centres sit off
0.500 V.

The run before the centring (commit dbde369, model bench in build/model3, the same draw) gave
83.15% at tt, 68.25% at slow_cold and 95.80% at fast_hot, with VREF 2 to 6 mV above the centre. The
run at commit aebe8da, before R3 went to 99 units, gave 99.95% at tt, whose amplifier copies had
been left in wrong states, 98.90% at slow_cold and 90.95% at fast_hot.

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
at the three corners. In the CI run of commit 9d0fb37, with R4 at 47.6 units, it read 90.3 to
129.2 ppm/C against 12.0 to 23.3 ppm/C for the clean macro. The table above was not rerun after the
centring.
