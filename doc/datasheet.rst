Embergap datasheet
==================

Embergap is a sub-1 V current-mode bandgap reference macro for IHP SG13G2. It gives 0.50 V from the
1.2 V core supply into a 2 pF high-impedance input, powers down between radio packets, and raises
READY once VREF has settled, within 15 us of PD falling. It has no trim.

The core follows the current-feedback scheme of A Low Voltage CMOS Bandgap Reference (Zhu Lei et
al., Research and Progress of Solid State Electronics, 2005, section 3). Two npn13G2 clusters in an
8:1 emitter ratio put ΔVBE across R1, two matched R3 legs add a VBE current, and three matched PMOS
sources (M1 to M3) copy the sum into R4, which sets VREF. A single-stage amplifier holds X1 and X2
equal and drives the PMOS gates. M3 feeds R4 through a cascode whose gate sits one NMOS VGS under
X1, so that M3 sees the drain voltage of M1 and M2. A start-up circuit mirrors a copy of Q1's
current onto a node that only that current can lift, and kicks GATE until it does. A supervisor
compares a VDD divider against a copy of VREF and raises GOOD only while Q1 carries current, the
core is out of dropout and the supply is above its threshold. The sequencer eg_seq, a small
SystemVerilog block, releases the VREF clamp and raises READY a fixed count of clock periods later.

::

                   VDD
          +---------+---------+--------------+
          |         |         |              |
         M1        M2        M3         eg_supervisor --- GOOD --+
          |         |         |          (VDD divider        |
    X1 ---+   X2 ---+     MC (cascode,    against a VREF     v
    |     |   |     |      gate one VGS   copy, dropout  +---------+
   Q1    R3A  R1   R3B     under X1)      detector)      | eg_seq  |  d_cosim
   x36    |   |     |         |                          | (READY, |<-- CLK
    |     |  Q2     |  VRAW --+           eg_startup     | release)|<-- PD
   VSS   VSS x288  VSS        R4          (mirrors Q1's  +---------+
                              |            current, kicks     |   |
                             VSS           GATE)     READY <--+   +-> VREF clamp

    eg_amp: X2 (+), X1 (-) ---> GATE (M1, M2, M3)
    eg_filter: VRAW --- R_F, bypassed while READY is low ---+--- VREF
                                                            |
                                                           C_F

The macro cell is embergap. It contains eg_analog, the sequencer, and four kit buffers at its
boundary on PD, CLK, GOOD and READY. eg_analog is eg_loop with the amplifier's output on GATE.
eg_loop holds eg_core, eg_amp, eg_startup, eg_supervisor, eg_filter, the three kit cells that make
EN, ENB and CLAMP and the two kit inverters that drive the filter's bypass (BYP, BYPB), and brings
the amplifier's output out as AOUT, so that the loop bench can open the loop between AOUT and GATE
in the macro's own wiring. R4 is 47 unit segments in series with 0.6 of a unit, one segment in
parallel with a segment and a parallel pair, so that VREF sits on 0.500 V with every segment the
same.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 8 10 22 60

   * - Pin
     - Direction
     - Level
     - Inside the macro, and what it needs outside
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supplies every block. It draws 21.12 uA enabled at tt, and 83.3 nA in power-down at
       fast_hot with CLK stopped (CI run; 2.32 nA at tt, DS-pd). The power-down figures leave
       out the sequencer's own leakage, which has not been simulated (Power-down).
   * - VSS
     - ground
     - 0 V
     - Common ground of the analog blocks and the logic.
   * - PD
     - input
     - CMOS, VSS to VDD, active high
     - Loads one sg13g2_buf_1 input. Its output drives the power-down switches through a kit
       buffer and inverter, and resets the sequencer. Drive it from logic on the same VDD.
   * - CLK
     - input
     - CMOS, VSS to VDD, 16 MHz
     - Loads one sg13g2_buf_1 input, which feeds the sequencer's clock gate. It must run while
       the macro wakes. The benches drive it with 2 ns edges through 100 ohm.
   * - VREF
     - output, analog
     - 0.50 V, at VSS in power-down
     - The output of eg_filter: the top of R4 (VRAW), fed by M3 through its cascode, behind R_F
       (28 rhigh segments, 20.7 Mohm at tt) with C_F (4 pF) to VSS, and thick-oxide clamps to
       VSS on both sides. R_F is bypassed while READY is low. It drives a 2 pF high-impedance
       input; see Load for the output resistance after READY and the leakage that it allows.
   * - READY
     - output
     - CMOS, VSS to VDD, active high
     - Driven by a sg13g2_buf_2. The benches load it with 20 fF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 16
     -
     - MHz
   * - VREF load, high-impedance input
     -
     - 2
     -
     - pF

Only 16 MHz has been simulated. READY's delay is a count of 160 clock periods, so it scales with the
clock period.

The figures below are taken at three corners. slow_cold and fast_hot put the kit's slow and fast
models at the matching ends of the supply and temperature ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - VDD
     - Temperature
     - Resistors, capacitors and bipolars
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Operation
---------

While PD is high, GATE is pulled to VDD, which turns off the three PMOS sources, and the amplifier's
tail, the start-up and the supervisor are cut. The sequencer is held in reset, so RELEASE is low and
the clamp holds VREF at VSS, and READY is low.

When PD falls, the bias starts at once through the kit cells, with or without a clock. The start-up
kicks GATE down until Q1 carries current, and the supervisor raises GOOD. The sequencer's reset (PD
or not GOOD) is released through a two-flop synchroniser on CLK. At the third rising CLK edge after
that the sequencer raises RELEASE, which lets go of the VREF clamp, and 160 clock periods later it
raises READY. Once READY is high the sequencer stops its own clock with a kit clock gate. PD rising
resets the sequencer at once, without a clock, so READY falls and VREF is clamped again.

While READY is low, the output filter's bypass (a 7/0.13 um NMOS, about 9 kohm at slow_cold) and
three small switches on R_F's taps hold VREF and the whole of R_F on VRAW, so VREF settles with the
core and its 4 pF of C_F. When READY rises the bypass opens: R_F with C_F and the load then filter
VREF with a corner near 1.2 kHz, which takes the noise from 10 Hz to 100 kHz from 111 to 121 uVrms
to 40 to 48 uVrms, and the supply rejection at 1 MHz is 54 dB or more after READY (rows noise and
psrr_1mhz, The quiet output). The switches' charge, taken back by a thick-oxide dummy, moves VREF by
under 0.06 mV at that moment (row bypass_step). After READY, VREF follows the core with the filter's
time constant, near 130 us at tt, so a change of supply or temperature reaches VREF that slowly.

The diagram below is the wake at tt (wake bench, PD falling at 2 us), with times in us from PD
falling and not to scale. In the VREF trace, ^ marks the kick, ~ the settling and = VREF within 1 mV
of its final 0.50 V. The kick lifts VREF to about 0.10 V for a moment even though the clamp is still
on. RELEASE is not saved by the bench, so its time is taken as READY's less the 160 clock periods
(10.0 us) that the sequencer counts; by the sequencer's synchroniser it follows GOOD's rise by two
to three clock periods. The times of the kick, of GOOD's rise and of VREF's largest value after
RELEASE were read from the CI run's wake waveforms (GOOD at half the supply), and the others are the
CI run's own figures. With the filter's C_F, VREF comes up to its final value from below and does
not overshoot it. The 0.06 mV at fast_hot in the table, reached at READY, is the bypass's own DC
difference (row bypass_dc_difference), which VREF leaves when the bypass opens.

::

    us               0     0.55     1.17 1.33         6.72                   11.33
                     |     |        |    |            |                      |
    PD       --------\__________________________________________________________________
    CLK      _-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_
    GOOD     _______________________/---------------------------------------------------
    RELEASE  ____________________________/----------------------------------------------
    VREF     _____________/^\____________/~~~~~~~~~~~~==================================
    READY    ________________________________________________________________/----------

.. list-table:: Wake times from PD falling (wake bench, CI run)
   :header-rows: 1

   * - Event
     - tt
     - slow_cold
     - fast_hot
   * - VREF's peak during the kick, clamp still on
     - 0.101 V at 0.55 us
     - 0.111 V at 0.76 us
     - 0.095 V at 0.42 us
   * - GOOD high
     - 1.17 us
     - 1.75 us
     - 1.07 us
   * - RELEASE, READY less 160 periods
     - 1.33 us
     - 1.89 us
     - 1.20 us
   * - VREF within 1 mV of its final value
     - 6.72 us
     - 8.42 us
     - 6.04 us
   * - VREF's largest value above its final value, RELEASE to READY
     - 0.01 mV
     - none
     - 0.06 mV
   * - READY high
     - 11.33 us
     - 11.89 us
     - 11.20 us
   * - READY less VREF settling
     - 4.60 us
     - 3.47 us
     - 5.16 us

Electrical characteristics
--------------------------

Every analog figure comes from ngspice on the whole macro (or on eg_analog, for the DC and
small-signal benches), with eg_core and eg_amp as their extracted layouts and eg_startup,
eg_supervisor, eg_filter and the kit's logic cells as their schematic netlists. signoff labels
these rows "on the schematic", but the netlists in each run folder hold the extracted eg_core and
eg_amp, as their headers show. The runs are these:

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Run
     - Command
     - Source
   * - CI
     - ``bash .ci/run`` on a clean clone with an empty HOME, with ``signoff run`` of every
       configuration
     - commit 3864688; the source of every row table, the curves and every figure below that names
       no other run, and of the README's results
   * - DS-mismatch
     - ``signoff sim signoff/embergap.toml dc --corner slow_cold,fast_hot --samples 50 -j 6 --out
       build/ds-mismatch-ends``
     - commit 3864688, VREF over 50 mismatch seeds at slow_cold and fast_hot
   * - DS-pd
     - ``signoff sim signoff/embergap.toml pd --corner tt,slow_cold --samples 0 -j 2 --out
       build/ds-pd``
     - commit 3864688, the power-down current and its split by block at tt and slow_cold
   * - yield
     - ``make yield``: the model bench at the three corners, ``--out build/yield``, then 2000
       model samples a corner
     - commit cc50f7b

The DS runs were made for this datasheet on the same netlists as the CI run, and the nominal VREF
and current of DS-mismatch are the CI run's to every digit of their logs. Min and max are taken
over the three corners, with the corner named. A few figures that signoff does not judge at every
corner are read from the logs of the CI run, where the same benches print them, and are named
where they are used.

The quiet output
~~~~~~~~~~~~~~~~

The rows after READY are judged with the filter's bypass open. Before READY, with the bypass closed,
the noise from 10 Hz to 100 kHz is 117.7, 111.0 and 121.2 uVrms at tt, slow_cold and fast_hot; at 10
kHz the density at tt is 385.9 nV/rtHz at the filter's input and 81.0 nV/rtHz at VREF, where R_F's
own noise (68.7 nV/rtHz) is the largest part (noise bench, CI). Opening the bypass moves VREF by
little, at READY and at DC: project rows bypass_step and bypass_dc_difference below.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 24 10 9 10 7 12 8 6

   * - Row
     - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Specification
     - Status (CI)
     - Run
   * - vref
     - VREF, enabled, 2 pF load
     - 0.49758 (fast_hot)
     - 0.50049
     - 0.50202 (slow_cold)
     - V
     - 0.485 to 0.515
     - met
     - CI
   * - tc
     - box temperature coefficient, -40 to 85 C
     - 12.2 (tt)
     - 12.2
     - 23.8 (fast_hot)
     - ppm/C
     - at most 60
     - met
     - CI
   * - vref_sigma
     - untrimmed VREF sigma, 50 fixed mismatch seeds
     - 2.92 (slow_cold)
     - 3.16
     - 3.44 (fast_hot)
     - mV
     - at most 4, at tt
     - met
     - CI, min and max DS-mismatch
   * - psrr_dc
     - DC supply rejection, 1.08 to 1.32 V
     - 71.4 (tt)
     - 71.4
     - 79.3 (fast_hot)
     - dB
     - at least 45
     - met
     - CI
   * - wake_settle
     - VREF within 1 mV of final, from PD falling
     - 6.04 (fast_hot)
     - 6.72
     - 8.42 (slow_cold)
     - us
     - at most 15
     - met
     - CI
   * - wake_ready
     - READY high, from PD falling
     - 11.20 (fast_hot)
     - 11.33
     - 11.89 (slow_cold)
     - us
     - at most 15
     - met
     - CI
   * - ready_after_settle
     - READY less VREF settling, wake
     - 3.47 (slow_cold)
     - 4.60
     - 5.16 (fast_hot)
     - us
     - at least 0
     - met
     - CI
   * - ready_after_settle_ramp
     - READY less VREF settling, 50 us supply ramp from zero, PD low
     - 3.97 (slow_cold)
     - 5.36
     - 5.38 (fast_hot)
     - us
     - at least 0
     - met
     - CI
   * - idd_on
     - enabled supply current, CLK running, after READY
     - 18.73 (slow_cold)
     - 21.12
     - 24.63 (fast_hot)
     - uA
     - at most 25, at tt
     - met
     - CI, min and max from the wake bench's logs
   * - idd_pd
     - analog power-down supply current, CLK stopped; the sequencer's leakage is not simulated
     - 0.136 (slow_cold)
     - 2.32
     - 83.3 (fast_hot)
     - nA
     - at most 100, at fast_hot
     - met
     - CI, min and typ DS-pd
   * - function_tt
     - VREF at the end of the whole-circuit wake, tt
     -
     - 0.50045
     -
     - V
     - 0.485 to 0.515
     - met
     - CI
   * - function
     - the same at every corner
     - 0.49759 (fast_hot)
     - 0.50045
     - 0.50202 (slow_cold)
     - V
     - 0.485 to 0.515
     - met
     - CI
   * - loop_phase_margin
     - core loop phase margin, 2 pF load, loop opened between AOUT and GATE
     - 56.2 (slow_cold)
     - 63.0
     - 67.3 (fast_hot)
     - deg
     - at least 45
     - met
     - CI
   * - startup
     - VREF after the 50 us supply ramp
     - 0.49838 (fast_hot)
     - 0.50047
     - 0.50204 (slow_cold)
     - V
     - 0.485 to 0.515
     - met
     - CI
   * - model_agreement
     - error model against the transistors, -40 to 85 C
     - 0.085 (slow_cold)
     - 0.163
     - 0.215 (fast_hot)
     - mV
     - at most 1.5
     - met
     - CI
   * - logic_bench
     - failed checks of the sequencer bench
     -
     - 0 of 720 cases
     -
     -
     - 0
     - met
     - CI
   * - logic_reset
     - unknown outputs after reset, Icarus
     -
     - 0
     -
     -
     - 0
     - met
     - CI
   * - flow_route
     - routing violations, stock OpenROAD flow
     -
     - 0
     -
     -
     - 0
     - met
     - CI
   * - flow_setup
     - worst setup slack, slow and fast Liberty corners, 5% derate
     -
     - 4.40
     -
     - ns
     - at least 0
     - met
     - CI
   * - flow_hold
     - worst hold slack, the same corners
     -
     - 0.099
     -
     - ns
     - at least 0
     - met
     - CI
   * - psrr_1mhz
     - supply rejection at 1 MHz, after READY (stretch)
     - 54.3 (fast_hot)
     - 60.0
     - 64.3 (slow_cold)
     - dB
     - at least 25
     - met
     - CI
   * - noise
     - output noise 10 Hz to 100 kHz, after READY, an estimate from .noise (stretch)
     - 39.7 (slow_cold)
     - 43.3
     - 47.5 (fast_hot)
     - uVrms
     - at most 60
     - met
     - CI

Both stretch rows are met at every corner. They are judged after READY, with the filter's bypass
open; The quiet output gives the noise before READY.
The model row comes from the model bench of the CI run, described under Error model and yield, and
the logic rows from its rtl and flow benches.

signoff judges the supply currents at one corner each, as the specification states them. The enabled
current of the whole macro, with CLK at 16 MHz after READY, is 18.73 uA at slow_cold and 24.63 uA at
fast_hot in the logs of the CI run's wake bench. eg_analog alone, without a clock, draws 20.69 uA at
tt, 18.62 at slow_cold and 23.33 at fast_hot (dc bench, CI). The CI run measures the power-down
current at fast_hot alone, and DS-pd gives 2.32 nA at tt and 0.136 nA at slow_cold. None of the
supply currents counts the sequencer's own flops and clock gate (Power-down; READY and the clock).

The specification holds vref_sigma at tt alone, where the CI run gave 3.16 mV. The same 50 seeds at
each corner give the spread of VREF over corners and mismatch together:

.. list-table:: VREF over 50 mismatch seeds (dc bench, CI at tt, DS-mismatch at the ends)
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - Sigma
   * - tt
     - 0.49283 V
     - 0.50726 V
     - 3.16 mV
   * - slow_cold
     - 0.49494 V
     - 0.50805 V
     - 2.92 mV
   * - fast_hot
     - 0.48932 V
     - 0.50520 V
     - 3.44 mV

Over all 150 samples VREF stays within 0.48932 to 0.50805 V, inside the specification's 0.485 to
0.515 V. Fifty samples a corner say little about the tails. At 3 sigma the fast_hot figures reach
about 0.4873 V (0.49758 V less 3 times 3.44 mV), still inside the lower limit by 2.3 mV.

Project rows
~~~~~~~~~~~~

The project holds the macro to rows of its own as well, for cases that the specification implies but
does not list. They all come from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 22 26 11 9 11 6 10 9

   * - Row
     - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - Status (CI)
   * - loop_dc_phase
     - phase of the core loop gain at 1 Hz, near 0 for negative feedback
     - -0.016 (fast_hot)
     - -0.013
     - -0.011 (slow_cold)
     - deg
     - -90 to 90
     - met
   * - ready_after_settle_slow_ramp
     - VREF error when GOOD rises, DC sweep of VDD from 0.8 V
     - 0.021 (slow_cold)
     - 0.044
     - 0.057 (fast_hot)
     - mV
     - at most 1
     - met
   * - psrr_dc_aim
     - DC supply rejection, the plan's aim
     - 71.4 (tt)
     - 71.4
     - 79.3 (fast_hot)
     - dB
     - at least 55
     - met
   * - noise_after_ready
     - the stretch row noise held as a binding row, bypass open
     - 39.7 (slow_cold)
     - 43.3
     - 47.5 (fast_hot)
     - uVrms
     - at most 60
     - met
   * - psrr_1mhz_aim
     - supply rejection at 1 MHz, bypass open, the plan's aim
     - 54.3 (fast_hot)
     - 60.0
     - 64.3 (slow_cold)
     - dB
     - at least 35
     - met
   * - bypass_step
     - VREF's step when the filter's bypass opens at READY
     - -0.019 (tt)
     - -0.019
     - 0.055 (slow_cold)
     - mV
     - -0.2 to 0.2
     - met
   * - bypass_dc_difference
     - VREF with the bypass open less VREF with it closed, DC
     - -0.065 (fast_hot)
     - -0.010
     - -0.001 (slow_cold)
     - mV
     - -0.2 to 0.2
     - met
   * - tc_aim
     - box temperature coefficient, the plan's aim
     - 12.2 (tt)
     - 12.2
     - 23.8 (fast_hot)
     - ppm/C
     - at most 10
     - missed
   * - ready_after_settle_fast_ramp
     - READY less VREF settling, 1 us supply ramp from zero
     - 3.47 (slow_cold)
     - 4.65
     - 5.15 (fast_hot)
     - us
     - at least 0
     - met
   * - offset_gain
     - VREF moved per volt in series with the amplifier input
     - 4.94 (fast_hot)
     - 4.96
     - 4.98 (slow_cold)
     - V/V
     - at most 5.3
     - met
   * - startup_trip_margin
     - X1 in operation less the X1 at which the start-up lets go
     - 48.1 (slow_cold)
     - 62.3
     - 74.2 (fast_hot)
     - mV
     - at least 26
     - met
   * - ready_after_settle_toggle
     - READY less VREF settling, PD pulsed high during start-up
     - 3.66 (slow_cold)
     - 4.88
     - 5.16 (fast_hot)
     - us
     - at least 0
     - met
   * - ready_fall_on_pd
     - READY's fall after PD rises, READY high
     - 2.79 (fast_hot)
     - 3.01
     - 3.41 (slow_cold)
     - ns
     - at most 20
     - met
   * - good_after_settle_ramp
     - largest VREF error while GOOD is high, 1 ms supply ramp from zero
     - 0.032 (slow_cold)
     - 0.085
     - 0.085 (tt)
     - mV
     - at most 1
     - met
   * - good_after_settle_fall
     - largest VREF error while GOOD is high, 1 ms supply fall to zero
     - 0.037 (tt)
     - 0.037
     - 0.111 (fast_hot)
     - mV
     - at most 1
     - met
   * - lowsupply_good_low
     - time GOOD reads high on supply plateaus from 0.4 to 0.95 V
     - 0
     - 0
     - 0
     - ns
     - 0
     - met
   * - good_rise_window_low, good_rise_window_high
     - GOOD's rising supply threshold
     - 1.0215 (fast_hot)
     - 1.0355
     - 1.0465 (slow_cold)
     - V
     - 0.976 to 1.054
     - met
   * - good_fall_min
     - GOOD's falling supply threshold
     - 1.0095 (fast_hot)
     - 1.0205
     - 1.0295 (slow_cold)
     - V
     - at least 0.95
     - met
   * - good_window_vref
     - largest VREF error while GOOD is high, DC sweep down to 0.8 V
     - 0.023 (slow_cold)
     - 0.048
     - 0.048 (tt)
     - mV
     - at most 1
     - met
   * - logic_bench_routed
     - failed checks of the sequencer bench on the routed netlist
     -
     - 0 of 720 cases
     -
     -
     - 0
     - met
   * - model_noise
     - error model's rms noise against the transistors', with the filter
     - 0.33 (tt, slow_cold)
     - 0.33
     - 0.55 (fast_hot)
     - %
     - at most 10
     - met
   * - model_stepping
     - lines of the model bench's logs that tell of gmin or source stepping
     - 0
     - 0
     - 0
     - lines
     - 0
     - met

loop_dc_phase tells a loop with the amplifier's inputs swapped, which still balances at DC and can
show a phase margin well above 45 degrees, from the right one. tc_aim is the plan's 10 ppm/C, which
no corner meets. It stands in the pending list, see Known limitations below. Every other project
row is met.

Sequencer
~~~~~~~~~

.. list-table:: Sequencer logic and flow (rtl and flow benches, CI run)
   :header-rows: 1

   * - Figure
     - Value
   * - self-checking bench, RTL in Icarus
     - 0 failures in 720 cases
   * - reset test in Icarus
     - 0 unknown outputs in 1166 samples
   * - READY after PD falls with GOOD high, reset test
     - 162.18 clock periods on average
   * - routed netlist in the same bench, kit Verilog models
     - 0 failures in 720 cases
   * - stock OpenROAD flow
     - 0 routing violations, setup slack 4.40 ns, hold slack 0.099 ns
   * - size
     - 57 cells, 1097.7 um2

Power-down current by block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pd bench lays the macro out again with each block on its own supply probe. With PD high and CLK
stopped, the split adds up to 83.26 nA at fast_hot against the 83.26 nA that the macro draws (CI
run), to 2.318 nA at tt against 2.316 nA and to 0.135 nA at slow_cold against 0.136 nA (DS-pd).
eg_filter has no VDD pin: what it draws comes through the inverters that drive its switches and
through eg_core, and is counted there. The sequencer is not in the table: it runs in d_cosim and
draws no supply current (Power-down).

.. list-table::
   :header-rows: 1

   * - Block
     - nA at slow_cold
     - nA at tt
     - nA at fast_hot
   * - eg_core
     - 0.027
     - 0.51
     - 13.8
   * - eg_supervisor
     - 0.035
     - 0.45
     - 8.9
   * - eg_startup
     - 0.018
     - 0.16
     - 7.9
   * - eg_amp
     - 0.002
     - 0.14
     - 3.8
   * - kit cells making EN, ENB and CLAMP
     - 0.010
     - 0.22
     - 11.9
   * - kit inverters driving the filter's bypass (BYP, BYPB)
     - 0.024
     - 0.35
     - 8.8
   * - four kit buffers at the macro's boundary
     - 0.019
     - 0.48
     - 28.3

The kit's thin-oxide logic cells leak most at 85 C, which is why the boundary buffers lead at
fast_hot.

Error model and yield
---------------------

The error model solves the core's branches with the clusters, resistors, sources and the start-up's
sense current that its block benches measure at each corner, with eg_core and eg_amp extracted. In
the CI run its VREF stays within 0.085 mV (slow_cold) to 0.215 mV (fast_hot) of the transistors'
over -40 to 85 C, its rms noise at VREF, with the filter, within 0.33 to 0.55% of theirs from 10 Hz
to 100 kHz, and its decks needed no gmin or source stepping at any corner (rows model_agreement,
model_noise and model_stepping). Its untrimmed sigma is 2.86 mV at tt, 2.67 mV at slow_cold and 3.09
mV at fast_hot (run yield), against 3.16, 2.92 and 3.44 mV from 50 transistor-level seeds (CI and
DS-mismatch). The transistors' sigma lies about 10% above the model's at each corner, which is about
one standard error of a sigma from 50 samples; the three corners share their seeds, so the three
differences are not independent of each other.

The yield comes from ``make yield`` at commit cc50f7b (run yield), which draws 2000 fixed-seed
samples a corner from the model and counts the untrimmed parts inside 0.5 V +/-1.5% (0.4925 to
0.5075 V). That run's model VREF, sigma and shares are the same as those of the CI run's model
bench to the digits given here.

.. list-table:: Untrimmed yield and the shares of the model's sigma (run yield)
   :header-rows: 1

   * - Corner
     - Model VREF (V)
     - Q1 (mV)
     - Q2 (mV)
     - M1, M2, M3 (mV)
     - amplifier (mV)
     - R1, R3A, R3B, R4 (mV)
     - Sigma (mV)
     - Yield
   * - tt
     - 0.50044
     - 1.84
     - 0.58
     - 1.15
     - 1.63
     - 0.67
     - 2.86
     - 99.05%
   * - slow_cold
     - 0.50194
     - 1.41
     - 0.45
     - 1.39
     - 1.62
     - 0.65
     - 2.67
     - 97.85%
   * - fast_hot
     - 0.49782
     - 2.21
     - 0.70
     - 1.00
     - 1.64
     - 0.71
     - 3.09
     - 96.00%

Q1 and the amplifier lead at every corner. A part centred on 0.500 V would pass 99.1% of the time at
2.86 mV and 98.5% at 3.09 mV, so the rest of the loss at slow_cold and fast_hot comes from their
centres, 1.9 and 2.2 mV off 0.500 V. The model, its benches and the whole record are in Error
model.

.. image:: yield.png
   :width: 480

Curves
------

The curves are from the CI run at the three corners (``make plots`` on its run folder), and the
figures under them were read from the same curves. The rejection and noise curves are those after
READY, with the filter's bypass open; the noise curve shows the density before READY too.

.. figure:: supply.png

   VREF over VDD (supply bench, CI). VREF moves by 0.064 mV or less over the sweep, which the DC
   rejection row takes whole. It falls slightly with VDD at tt and rises at slow_cold and
   fast_hot, most steeply at the low end in the cold.

.. figure:: psrr.png

   Supply rejection over frequency, from VDD to VREF with the 2 pF load and the bypass open
   (supply bench, CI, ten points a decade). The dashed lines mark 1 MHz and the stretch row's
   25 dB.

At 10 Hz the rejection at each corner's own supply is 71.2 dB at tt, 64.7 dB at slow_cold (at 1.08
V) and 85.6 dB at fast_hot. At tt and fast_hot it falls from a few hundred hertz to its lowest
point near 10 to 20 kHz (58.6 dB at tt, 53.1 dB at fast_hot on this grid); at slow_cold it stays
within 62.9 to 64.7 dB over the whole range. From about 1 MHz to 100 MHz, the end of the sweep, it
is flat at 60.0, 64.2 to 64.3 and 54.3 dB. Note that the slow_cold figure at low frequency is a
small-signal one at 1.08 V, where the slope is steepest. The psrr_dc row takes the VREF change over
the whole 1.08 to 1.32 V range and gives 73.3 dB there.

.. figure:: noise.png

   Output noise density at VREF, an estimate from .noise, after READY (bypass open, solid) and
   before it (bypass closed, dashed) (noise bench, CI).

After READY the density is 4.5 to 4.8 uV/rtHz at 10 Hz, 0.51 to 0.70 uV/rtHz at 1 kHz and 55 to 121
nV/rtHz at 10 kHz. Most of the integrated noise now lies below 1 kHz: at tt the band from 10 Hz to 1
kHz holds 36.3 uVrms and the band from 1 to 100 kHz 23.7 uVrms of the 43.4 uVrms in all (integrated
from the CI run's density curve, against the bench's 43.3 uVrms). Below 1 kHz the filter changes
little, since its corner lies near 1.2 kHz. At 10 kHz R_F's 28 segments give 68.7, 48.0 and 97.2
nV/rtHz together at tt, slow_cold and fast_hot, most of the 81.0, 54.8 and 120.6 nV/rtHz at VREF
(spot densities of the noise bench, CI). Before READY, with the bypass closed, the density is 370 to
400 nV/rtHz at 10 kHz, and at tt the band from 1 to 100 kHz holds 112.9 of the 117.7 uVrms. Note
that ngspice's devices are silent in transient and ngspice has no periodic noise analysis, so this
is the noise of the enabled macro at its operating point, with the clock's effect left out.

.. figure:: tc.png

   VREF over temperature (tc bench, CI). The top of the curve sits near 15 C at tt, near 50 C at
   slow_cold and near -20 C at fast_hot.

.. figure:: wake.png

   VREF and READY after PD falls at 2 us (wake bench, CI).

Application notes
-----------------

Load
~~~~

VREF has no output buffer. After READY it is the core's R4 node behind R_F, so its output resistance
is that of R_F and R4 in series: 22.8, 33.1 and 15.0 Mohm at tt, slow_cold and fast_hot (supply
bench, 1 nA drawn from the pin, CI run). A DC load current moves VREF by that resistance times the
current, so the largest load leakage that keeps the error under 0.2 mV is 8.8, 6.0 and 13.4 pA.
Before READY, with the bypass closed, the output resistance is about that of R4 (about 116 kohm) and
the switch (about 9 kohm at slow_cold). The macro has been simulated only into the 2 pF
high-impedance input of its specification. A larger capacitor, a resistive load or a
switched-capacitor input has not been simulated and must be checked by the user's own bench before
it is relied on.

Power-down
~~~~~~~~~~

PD high cuts every bias branch: the PMOS sources through the GATE pull-up, the amplifier's tail, the
start-up and the supervisor. It also resets the sequencer, which clamps VREF to VSS and holds READY
low. No clock is needed for any of this. With CLK stopped the analog blocks and the kit cells around
them draw 83.3 nA at fast_hot (pd bench, CI), against the specification's 100 nA of analog
power-down current, 2.32 nA at tt and 0.136 nA at slow_cold (DS-pd).

These figures leave out the sequencer, which sits on the same VDD. In every bench it runs in
d_cosim, which draws no supply current, so the leakage of its 57 kit cells (12 flops, the clock gate
and the counter's gates) has not been simulated. It is not small at fast_hot. There the nine kit
cells of the split (Power-down current by block) leak 1.4 to 11.0 nA each, 5.4 nA on average (pd
bench, CI), and at that average the sequencer's 57 cells, most of them no smaller than those, would
add about 310 nA, nearly four times the analog figure. This is an estimate from those cells, not a
simulation. Budget the pin's sleep current with the sequencer's leakage from a simulation of its
cells at the corner that matters. CLK running during power-down also toggles the CLK boundary buffer
and the sequencer's clock gate, whose current has not been measured (the pd bench stops the clock).
Stop the clock while PD is high where the idle current matters.

After PD falls the macro needs 11.2 to 11.9 us to READY. A 100 ns PD pulse is handled. The toggle
bench raises PD for 100 ns during start-up and again once READY is high, and READY falls within 3.4
ns and rises again only after VREF has settled from the last fall (project rows ready_fall_on_pd and
ready_after_settle_toggle).

READY and the clock
~~~~~~~~~~~~~~~~~~~

READY rises 160 clock periods after the sequencer releases the VREF clamp, and the release comes at
the third rising CLK edge after the reset (PD or not GOOD) goes away. In the reset test READY
followed the fall of PD, with GOOD high, by 162.18 periods on average. The macro cannot wake without
CLK: the bias starts, but the clamp stays on and READY stays low until the clock runs. At 16 MHz the
count leaves 3.47 us or more between VREF settling and READY at the three corners (row
ready_after_settle).

Once READY is high the sequencer gates its own clock, so CLK can be stopped then without effect on
READY. The enabled supply current in the table was measured with CLK running at 16 MHz, after READY,
when the sequencer's clock is gated. It does not include the sequencer's own flops during the count,
because d_cosim draws no supply current. READY falls at once when PD rises (2.79 to 3.41 ns), and by
the RTL also when GOOD falls, without waiting for a clock edge.

Supply loss and power-up
~~~~~~~~~~~~~~~~~~~~~~~~

GOOD is the AND of three detectors, each of which reads good only while a working circuit drives
it there. ALIVE comes from a mirror of four Q1 units, so it is high only while Q1 carries current.
The comparator compares a VDD divider with VC, a copy of VREF from its own leg on GATE, and reads
low without bias. The dropout detector, one npn13G2 unit on a tap near the top of the divider over
an rppd emitter string, reads low until the unit's current passes a copy of the comparator's bias,
near (VBE + 0.14 V) / 0.925. Its threshold follows VBE: 0.93 to 0.96 V at -40 C, 0.81 to 0.83 V
at 27 C and 0.69 to 0.72 V at 85 C in DC sweeps of eg_analog made by hand over 18 corner and
temperature cases, 100 mV or more above the supply at which the comparator reads a false good in
DC with the core in dropout (Design notes, The dropout detector at fast MOS and slow passives). It
lies under the comparator's threshold, so the comparator sets GOOD's rising threshold. At the 27
crossings of MOS, resistor and bipolar corners at 1.08 V (make supervisor-grid, Crossings), that
threshold lies within 1.0195 to 1.0475 V from -40 to 85 C, apart from one DC sweep that landed in a
second DC state of the core. The window and low-supply benches below judge GOOD as a whole.

GOOD's window in volts, from the window bench (DC sweeps of VDD from the working point, CI run):

.. list-table::
   :header-rows: 1

   * - Threshold
     - tt
     - slow_cold
     - fast_hot
     - Sigma, 200 mismatch seeds
     - Limit
   * - rising
     - 1.0355 V
     - 1.0465 V
     - 1.0215 V
     - 8.55 mV at tt, 8.38 mV at slow_cold
     - 0.95 V + 3 sigma to 1.08 V - 3 sigma (0.976 to 1.054 V)
   * - falling
     - 1.0205 V
     - 1.0295 V
     - 1.0095 V
     - 8.33 mV at tt, 8.10 mV at slow_cold
     - at least 0.95 V

The sigmas come from ``make supervisor-mismatch`` on commit 1968b05 (Mismatch), over the samples
whose sweeps stayed in the working state (198 at tt and 189 at slow_cold of 200 each). At
fast_mos_slow_passives_cold the same run gave 8.53 mV rising and 8.33 mV falling over 184 samples,
and no sample of the three corners rose above 1.0655 V. Fourteen of the left-out samples went
through the 1 ms ramp and fall with GOOD's thresholds at 1.015 to 1.055 V and VREF within 0.070 mV
while GOOD was high, so their DC states are ones that those transients did not reach (Mismatch).

Between the falling threshold and 1.08 V READY may be high, and VREF is then within 0.048 mV of
its value at the corner's supply (window bench, CI run). What the supply does to READY and VREF:

- On a 1 ms ramp from zero with PD low, GOOD first rises at 1.036, 1.048 and 1.022 V (tt,
  slow_cold, fast_hot), with VREF within 0.085 mV of its settled value (ramp bench, CI run). The
  sequencer then counts 160 periods.
- On a 1 ms fall from the corner's supply to zero, GOOD last reads high at 1.019, 1.029 and 1.009
  V, with VREF within 0.111 mV of its value before the fall (fall bench, CI run). GOOD low resets
  the sequencer at once, so READY falls and VREF is clamped to VSS.
- Held at plateaus from 0.4 to 0.95 V with PD low, GOOD never reads high at the three corners
  (lowsupply bench, CI run, at most 0.124 of the supply), so READY stays low there. At tt and 85
  C it does, for about 1 us on one step (Known limitations).
- A sag from 1.08 to 0.75 V for 40 us with the clock running at slow_cold (make sag, on the
  schematics of commit be5e440, Crossings) keeps READY low for the whole sag, and READY rises
  10.99 us after the supply is back above 0.95 V, 4.10 us after VREF has settled.
- A full power cycle (supply to zero for 20 us, PD low, clock running) gave READY 12.33, 12.77 and
  12.39 us after the supply's second rise at tt, slow_cold and fast_hot, 3.8 us or more after VREF
  settled (Crossings, Power cycle, on the schematics of commit be5e440).

A sag that stays above the falling threshold leaves READY high, and VREF then follows the supply
with the rejection shown in the curves above.

Known limitations
~~~~~~~~~~~~~~~~~

The box temperature coefficient is 12.2, 17.5 and 23.8 ppm/C at tt, slow_cold and fast_hot (CI
run) and 12.0 to 26.8 ppm/C at the crossings (Crossings, on the schematics of commit 1968b05). That
is inside the specification's 60 ppm/C but above the 10 ppm/C that the plan aimed at, so the row
tc_aim is missed and stands in the pending list. The R3 to R1 ratio that gives zero slope moves
from 8.18 at slow_cold to 8.36 at fast_hot with the bipolar and resistor corners (tc bench, CI
run), and without trim no single ratio centres all of them (Design notes, The temperature
coefficient after the cascode).

At tt and 85 C, on the low-supply plateaus, GOOD reads high for 0.7 to 1.4 us on the step from 0.6
to 0.7 V with VREF near 0.25 V (make supervisor-grid, Crossings): the comparator's copy of VREF lags
under the divider tap on the step, and the dropout detector's bias copy falls with the core's
current, so it reads a good supply from about 0.65 V. The sequencer counts 160 periods (10 us) after
GOOD rises, so a pulse of 1.4 us should not reach READY (not simulated with the clock running), but
the row lowsupply_good_low is missed there and stands in the pending list. At four cold crossings
the wake restarts once after ALIVE falls in the loop's settling, and READY comes 12.08 to 12.83 us
after PD (Crossings).

In 4 of 400 mismatch samples of the window bench the DC sweep held VREF 55 to 183 mV off with GOOD
high, and in 7 more the rising sweep started at 0.9 V with GOOD already high. The same samples
through supply transients never reached those states (Mismatch), so they are DC solutions, not
states of the macro, but a DC analysis of such a sample can still land in one.

The plan's aim of 40 uVrms of noise is met only at slow_cold (43.3, 39.7 and 47.5 uVrms at tt,
slow_cold and fast_hot, CI run): the core's flicker noise below 1 kHz and the filter's own kT/C (24
uVrms at tt in the model) are most of what is left. After READY, VREF follows the core with the
filter's time constant, near 130 us at tt, so a step of supply or temperature reaches VREF that
slowly, and a load that draws more than the Load section's leakage moves VREF through R_F.

Layout
------

eg_core and eg_amp are drawn by KLayout scripts from the kit's PCells and the npn13G2 cell. In the
CI run signoff found zero DRC errors and an LVS match on both. eg_core covers 45023 um2 and eg_amp
7522 um2. In eg_core, Q1's 36 units sit in the centre of a 3 by 3 array of 6 by 6 clusters with Q2's
288 units around them and a ring of dummies, and the resistors and M1 to M3 are interdigitated with
dummies. R4's 0.6-unit network uses the same segments. M3's cascode and the follower that biases it
sit in the free corner right of the bipolar array. In eg_amp the input pair is a common-centroid
cross-quad.

.. figure:: eg_core.png

   eg_core

.. figure:: eg_amp.png

   eg_amp

The sequencer is placed and routed by the kit's stock OpenROAD flow (57 cells, 1097.7 um2, CI
run).

.. figure:: eg_seq_routed.png

   eg_seq after routing

eg_startup and eg_supervisor are not drawn yet, and the macro has no layout of its own, so no
macro area or outline is given here.
