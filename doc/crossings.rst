Crossings
=========

CI runs every bench at tt, slow_cold (ss, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot
(ff, 1.32 V, 85 C, bcs). The specification's ranges also allow the crossings below. Each leaf's
shortest bench, supply rejection and the temperature coefficient, the whole-circuit wake and
start-up, the 1 ms supply ramp and fall, the low-supply plateaus and GOOD's window were run there
once on the schematics, with the quiet output (eg_filter) in. The transients (wake, startup, ramp,
fall, lowsupply) come from ``make crossings`` on commit be5e440. The DC benches (dc, supply, tc,
trip, slowramp, window) were run again on commit 1968b05, after the DC decks got their starts for
the dropout detector (Design notes, A start for SUP in the DC decks), with ``signoff sim
sweeps/crossings.toml dc supply tc trip slowramp window --corner ... --samples 0 -j 8 --out
build/crossings-dc``. The two commits differ only in those starts.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives and bipolars
   * - slow_cold_high
     - ss, 1.32 V, -40 C, wcs
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
   * - slow_mos_fast_passives
     - ss, 1.08 V, -40 C, bcs
   * - fast_mos_slow_passives
     - ff, 1.32 V, 85 C, wcs
   * - fast_mos_slow_passives_cold
     - ff, 1.08 V, -40 C, wcs
   * - fast_cold
     - ff, 1.32 V, -40 C, bcs
   * - fast_cold_low
     - ff, 1.08 V, -40 C, bcs
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - slow_cold_high
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - fast_mos_slow_passives_cold
     - fast_cold
     - fast_cold_low
     - slow_hot
   * - VREF, V (vref)
     - 0.50207
     - 0.49754
     - 0.49872
     - 0.50278
     - 0.50248
     - 0.49901
     - 0.49918
     - 0.50291
   * - DC supply rejection, dB (psrr_dc, at least 45; aim 55)
     - 73.3
     - 76.8
     - 74.3
     - 93.0
     - 63.0
     - 62.9
     - 62.9
     - 70.0
   * - box temperature coefficient, ppm/C (tc, at most 60; aim 10)
     - 16.9
     - 26.8
     - 19.2
     - 12.6
     - 12.0
     - 23.7
     - 26.8
     - 17.5
   * - start-up decision under X1, mV (startup_trip_margin, at least 26)
     - 36.1
     - 89.1
     - 52.2
     - 67.9
     - 34.1
     - 28.3
     - 38.2
     - 100.8
   * - VREF error when GOOD rises, DC sweep, mV (ready_after_settle_slow_ramp, at most 1)
     - 0.073
     - 0.020
     - 0.017
     - 0.026
     - 0.029
     - 0.208
     - 0.043
     - 0.024
   * - VREF settled after PD falls, us (wake_settle, at most 15)
     - 8.27
     - 6.16
     - 6.09
     - 7.49
     - 8.82
     - 6.37
     - 6.93
     - 8.13
   * - READY after PD falls, us (wake_ready, at most 15)
     - 12.39
     - 11.58
     - 11.64
     - 11.33
     - 12.83
     - 12.08
     - 12.64
     - 12.01
   * - READY less settling, us (ready_after_settle, at least 0)
     - 4.12
     - 5.42
     - 5.55
     - 3.84
     - 4.01
     - 5.71
     - 5.70
     - 3.89
   * - GOOD's falls between its first rise and READY, wake
     - 1
     - 0
     - 0
     - 0
     - 1
     - 2
     - 1
     - 0
   * - VREF after the 50 us start-up ramp, V (startup)
     - 0.50237
     - 0.49753
     - 0.49875
     - 0.50348
     - 0.50248
     - 0.49936
     - 0.49917
     - 0.50291
   * - READY less settling, start-up, us (ready_after_settle_ramp, at least 0)
     - 4.42
     - 5.53
     - 5.69
     - 4.05
     - 4.23
     - 5.95
     - 5.79
     - 3.96
   * - GOOD first high on the 1 ms ramp, V
     - 1.048
     - 1.022
     - 1.037
     - 1.037
     - 1.047
     - 1.035
     - 1.034
     - 1.041
   * - largest VREF error while GOOD is high on the ramp, mV (good_after_settle_ramp, at most 1)
     - 0.042
     - 0.030
     - 0.021
     - 0.038
     - 0.054
     - 0.235
     - 0.065
     - 0.035
   * - GOOD last high on the 1 ms fall, V
     - 1.029
     - 1.009
     - 1.020
     - 1.023
     - 1.028
     - 1.017
     - 1.017
     - 1.025
   * - largest VREF error while GOOD is high on the fall, mV (good_after_settle_fall, at most 1)
     - 0.107
     - 0.057
     - 0.040
     - 0.073
     - 0.022
     - 0.196
     - 0.037
     - 0.070
   * - time GOOD reads high on the 0.4 to 0.95 V plateaus, ns (lowsupply_good_low, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - GOOD rising threshold, V (0.976 to 1.054)
     - 1.0465
     - 1.0215
     - 1.0365
     - 1.0365
     - 1.0455
     - 1.0335
     - 1.0335
     - 1.0405
   * - GOOD falling threshold, V (at least 0.95)
     - 1.0295
     - 1.0095
     - 1.0195
     - 1.0235
     - 1.0285
     - 1.0175
     - 1.0175
     - 1.0265
   * - VREF error while GOOD is high, DC sweep down, mV (good_window_vref, at most 1)
     - 0.074
     - 0.024
     - 0.017
     - 0.013
     - 0.044
     - 0.230
     - 0.060
     - 0.033
   * - supply rejection at 1 MHz, dB (psrr_1mhz, stretch, at least 25)
     - 59.8
     - 59.7
     - 63.1
     - 55.5
     - 63.5
     - 54.1
     - 62.3
     - 64.2

Every row is met at every crossing except the plan's 10 ppm/C aim for tc, which stands in the
pending list (tc_aim). GOOD rises on the ramp and falls on the fall within 1.009 to 1.048 V, and
VREF is within 0.24 mV of its settled value (ramp) or of its value before the fall (fall) wherever
GOOD is high. On the plateaus from 0.4 to 0.95 V GOOD never reads high.

At the four cold crossings other than slow_mos_fast_passives the wake restarts once: ALIVE falls
while the loop settles after the start-up's kick, GOOD falls and the sequencer counts again, so
READY comes 12.08 to 12.83 us after PD falls. That is inside the 15 us row but past the 13 us that
the seeds rows hold (Mismatch), and it stands in the pending list (crossings_wake_restart). At
fast_cold GOOD also reads high for 2 ns during the restart. The supervisor of commit 91a7b1a gave
the same READY times at slow_cold_high and fast_cold (the wake at those crossings on a checkout of
that commit).

On commit 91a7b1a, before the dropout detector was mended (Design notes, The dropout detector at
fast MOS and slow passives), fast_mos_slow_passives_cold kept GOOD low up to 1.1595 V (window
bench), so neither the wake nor the start-up raised READY there. The first run of these benches,
on commit 1046a8b, had found GOOD high on the 1 ms ramp at slow_hot from 0.581 V and at
slow_mos_fast_passives from 0.804 V, and the start-up's decision 16.3 mV under X1 at fast_cold
(Design notes, The dropout detector at slow MOS corners).

MOS against resistor and bipolar corners
----------------------------------------

``make supervisor-grid`` crosses each MOS corner (tt, ss, ff) with each resistor corner (typical,
bcs, wcs, the capacitor corner following it) and each bipolar corner (typical, bcs, wcs) at
1.08 V, 27 corners in all, and runs the window bench there at -40, 0, 27 and 85 C and the
low-supply plateaus at -40, 27 and 85 C (schematics). The window runs come from commit 1968b05
(``signoff sim sweeps/crossings.toml window --corner <the 27 corners> --at temp=-40,0,27,85
--samples 0 -j 8 --out build/supervisor-grid/window``), the plateaus from the target's second
command on commit be5e440; the two commits differ only in the DC decks' starts.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Runs
     - Range
     - Missed
   * - GOOD rising threshold, V (0.976 to 1.054)
     - 108
     - 1.0195 to 1.0475 (0.9025 in one run)
     - one run, a DC state (below)
   * - GOOD falling threshold, V (at least 0.95)
     - 108
     - 1.0075 to 1.0305
     - none
   * - VREF error while GOOD is high, DC sweep down, mV (at most 1)
     - 108
     - 0.002 to 0.060 (100.08 in one run)
     - one run, a DC state (below)
   * - time GOOD reads high on the 0.4 to 0.95 V plateaus, ns (0)
     - 81
     - 0 at 72 points, 702 to 1360 at the nine tt points at 85 C
     - nine runs

The rising threshold lies within 1.0335 to 1.0475 V at -40 C (leaving out the run below), 1.0305 to
1.0465 V at 0 C, 1.0275 to 1.0455 V at 27 C and 1.0195 to 1.0435 V at 85 C, so GOOD rises under 1.08
V with 32 mV or more to spare at every one of these crossings. The dropout detector's own threshold
lies under 0.97 V in the hand sweeps (Design notes), so the comparator sets these. Before the mend,
fast MOS with wcs resistors and bipolars at -40 C put it at 1.1595 V.

At ff with wcs resistors and bcs bipolars and -40 C the working point fell back to a transient
operating point and landed in the core's second DC state (VREF 100 mV off, GOOD read high at the
start of the rising sweep). Two other runs fell back the same way and converged to the working
state. The 1 ms ramp and the 1 ms fall at that corner and temperature (``signoff sim
sweeps/crossings.toml ramp fall --corner ff_rwcs_hbcs --at temp=-40``, commit 1968b05) raise GOOD
at 1.0359 V with VREF within 0.059 mV and drop it at 1.0173 V with VREF within 0.022 mV, so the
state is one of the DC solver, as in Mismatch, GOOD's thresholds.

At tt and 85 C, with every resistor and bipolar corner, GOOD reads high for 702 to 1360 ns on the
step from 0.6 to 0.7 V, with VREF at 0.22 to 0.29 V. The comparator's copy of VREF lags under the
divider tap on the step while the dropout detector already reads a good supply from about 0.65 V,
because its bias copy falls with the core's current in dropout. The supervisor of commit 91a7b1a
does the same (GOOD high for 1056 ns against 1086 ns at tt with typical passives, hand runs of the
bench's deck with each supervisor's netlist). It stands in the pending list
(supervisor_grid_lowsupply_hot). The plateaus hold GOOD low at the other 72 points, GOOD reaching
at most 0.143 of the supply there.

Power cycle
-----------

The repower bench ramps the supply up over 1 us, holds it, takes it to zero for 20 us and ramps it
up again, with PD low and the clock running. It ran at tt, slow_cold, fast_hot and fast_cold_low
with the second command of ``make crossings`` (``signoff sim sweeps/crossings.toml repower
--corner tt,slow_cold,fast_hot,fast_cold_low --samples 0 --out build/crossings-repower``, commit
be5e440, schematics). Times are from the supply's second rise through half its value, and VREF's
final value is the run's last point, 7 us or more after READY, where the filter's bypass has
opened.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_cold_low
   * - VREF at the end, V
     - 0.50043
     - 0.50203
     - 0.49753
     - 0.49917
   * - VREF settled, us
     - 7.42
     - 8.96
     - 6.97
     - 7.68
   * - READY, us
     - 12.33
     - 12.77
     - 12.39
     - 13.39
   * - READY less settling, us
     - 4.91
     - 3.81
     - 5.42
     - 5.71

Every run went through to its end. READY follows settling by 3.8 us or more.

Sag below the range with the clock running
------------------------------------------

The sag bench starts the whole macro from zero in 50 us with PD low and the clock running, lets
READY rise, then takes the supply from 1.08 to 0.75 V in 2 us, holds it there for 40 us and brings
it back to 1.08 V in 2 us. It ran once at slow_cold on the schematics of commit be5e440 with
``make sag`` (``signoff sim sweeps/crossings.toml sag --corner slow_cold --samples 0 --out
build/sag``, 22 minutes of CPU time). READY was never high while the supply was under 0.95 V
(ready_high_in_sag_ns 0). After the return READY rose 10.99 us after the supply passed 0.95 V,
4.10 us after VREF had settled within 1 mV (6.89 us).

The same bench on the supervisor of commit c83978d raised READY 11.5 us into the sag, with VREF
near 0.30 V, and kept it high through the return.
