Crossings
=========

CI runs every bench at tt, slow_cold (ss, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot
(ff, 1.32 V, 85 C, bcs). The specification's ranges also allow the crossings below. Each
leaf's shortest bench, supply rejection and the temperature coefficient, the whole-circuit wake,
the 1 ms supply ramp and fall, the low-supply plateaus and GOOD's window were run there once on
the schematics of commit afc1d7c with the benches of ``make crossings``, as
``signoff sim sweeps/crossings.toml dc supply tc trip slowramp wake ramp fall lowsupply window
--corner ... --samples 0 -j 4 --out build/crossings`` (four runs at a time, beside the supervisor's
mismatch run, about 25 minutes). These records predate the quiet output (eg_filter) and have
not been rerun with it, except for the power cycle below.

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
     - fast_cold
     - fast_cold_low
     - slow_hot
   * - VREF, V (vref)
     - 0.50629
     - 0.50175
     - 0.50291
     - 0.50707
     - 0.50322
     - 0.50339
     - 0.50712
   * - DC supply rejection, dB (psrr_dc, at least 45; aim 55)
     - 73.2
     - 74.8
     - 74.2
     - 84.5
     - 62.9
     - 62.9
     - 69.1
   * - box temperature coefficient, ppm/C (tc, at most 60; aim 10)
     - 16.8
     - 26.7
     - 19.4
     - 12.9
     - 23.5
     - 26.7
     - 17.4
   * - start-up decision under X1, mV (startup_trip_margin, at least 26)
     - 36.1
     - 91.1
     - 48.2
     - 76.9
     - 28.3
     - 34.2
     - 99.8
   * - VREF error when GOOD rises, DC sweep, mV (ready_after_settle_slow_ramp, at most 1)
     - 0.073
     - 0.021
     - 0.017
     - 0.022
     - 0.216
     - 0.044
     - 0.019
   * - VREF settled after PD falls, us (wake_settle, at most 15)
     - 4.35
     - 3.67
     - 3.60
     - 3.80
     - 3.87
     - 4.40
     - 4.25
   * - READY after PD falls, us (wake_ready, at most 15)
     - 12.45
     - 11.58
     - 11.64
     - 11.33
     - 12.01
     - 12.64
     - 12.01
   * - READY less settling, us (ready_after_settle, at least 0)
     - 8.10
     - 7.91
     - 8.04
     - 7.52
     - 8.15
     - 8.23
     - 7.76
   * - GOOD first high on the 1 ms ramp, V
     - 1.047
     - 1.028
     - 1.037
     - 1.041
     - 1.034
     - 1.034
     - 1.052
   * - largest VREF error while GOOD is high on the ramp, mV (good_after_settle_ramp, at most 1)
     - 0.044
     - 0.029
     - 0.021
     - 0.037
     - 0.241
     - 0.065
     - 0.034
   * - GOOD last high on the 1 ms fall, V
     - 1.028
     - 1.014
     - 1.019
     - 1.026
     - 1.016
     - 1.017
     - 1.035
   * - largest VREF error while GOOD is high on the fall, mV (good_after_settle_fall, at most 1)
     - 0.106
     - 0.057
     - 0.039
     - 0.067
     - 0.207
     - 0.039
     - 0.065
   * - time GOOD reads high on the 0.4 to 0.95 V plateaus, ns (lowsupply_good_low, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - GOOD rising threshold, V (0.973 to 1.057)
     - 1.0465
     - 1.0265
     - 1.0355
     - 1.0395
     - 1.0335
     - 1.0335
     - 1.0505
   * - GOOD falling threshold, V (at least 0.95)
     - 1.0285
     - 1.0155
     - 1.0195
     - 1.0275
     - 1.0175
     - 1.0175
     - 1.0355
   * - VREF error while GOOD is high, DC sweep down, mV (good_window_vref, at most 1)
     - 0.075
     - 0.026
     - 0.018
     - 0.025
     - 0.232
     - 0.060
     - 0.029

Every row is met at every crossing except the plan's 10 ppm/C aim for tc, which stands in the
pending list (tc_aim). The psrr_1mhz stretch row reads 24.1 dB at slow_mos_fast_passives in the
same run. GOOD rises on the ramp and falls on the fall within 1.014 to 1.052 V, and VREF is within
0.25 mV of its settled value (ramp) or of its value before the fall (fall) wherever GOOD is high.
On the plateaus from 0.4 to 0.95 V GOOD never reads high, and it reaches at most 0.143 of the
supply.

The first run of these benches, on commit 1046a8b, found GOOD high on the 1 ms ramp at slow_hot
from 0.581 V (VREF 289 mV off) and at slow_mos_fast_passives from 0.804 V (151 mV), and the
start-up's decision 16.3 mV under X1 at fast_cold. The dropout detector and the start-up's mirror
were changed for it (Design notes, The dropout detector at slow MOS corners), and the run above
is the second.

VREF with R4 at 47.6 units
--------------------------

After R4 went from 48 to 47.6 units, the dc bench was run again at the crossings on the schematics
of commit 09cde05 (``signoff sim sweeps/crossings.toml dc --corner slow_cold_high,fast_hot_low,
slow_mos_fast_passives,fast_mos_slow_passives,fast_cold,fast_cold_low,slow_hot --samples 0 -j 3``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF (V)
   * - slow_cold_high
     - 0.50207
   * - fast_hot_low
     - 0.49759
   * - slow_mos_fast_passives
     - 0.49872
   * - fast_mos_slow_passives
     - 0.50287
   * - fast_cold
     - 0.49903
   * - fast_cold_low
     - 0.49920
   * - slow_hot
     - 0.50292

Every crossing lies within 3 mV of 0.500 V, the closest to that bound being slow_hot at +2.92 mV.
The other benches of the table above were not rerun. Scaling R4 moves VREF alone, and the box TC
in ppm, the rejection and the timing rows move with it by well under their margins, as the CI run
of commit 9e44a6b shows at the three corners.

Power cycle
-----------

The repower bench ramps the supply up over 1 us, holds it, takes it to zero for 20 us and ramps it
up again, with PD low and the clock running. It was rerun with the quiet output (eg_filter) at tt,
slow_cold, fast_hot and fast_cold_low (``signoff sim sweeps/crossings.toml repower --corner
tt,slow_cold,fast_hot,fast_cold_low --samples 0 -j 2 --out build/crossings-repower``, the second
command of ``make crossings``, on commit c7760e7, schematics of every leaf as the crossings
configuration lists them). Times are from the supply's second rise through half its value, and
VREF's final value is the run's last point, 7 us or more after READY, where the filter's bypass has
opened.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_cold_low
   * - VREF at the end, V
     - 0.50047
     - 0.50203
     - 0.49738
     - 0.49920
   * - VREF settled, us
     - 7.46
     - 8.95
     - 6.87
     - 7.70
   * - READY, us
     - 12.33
     - 12.76
     - 12.39
     - 13.39
   * - READY less settling, us
     - 4.87
     - 3.81
     - 5.52
     - 5.69

Every run went through to its end. Settling takes about 3 to 4 us longer than before the filter
(4.10, 5.15 and 4.62 us at tt, slow_cold and fast_hot on commit afc1d7c), because C_F is on VREF
until READY; READY still follows settling by 3.8 us or more. In the earlier record the run at
fast_cold_low had stopped with 'timestep too small' in a Q1 unit at 40.1 us; with the filter it ran
through.

Sag below the range with the clock running
------------------------------------------

The sag bench starts the whole macro from zero in 50 us with PD low and the clock running, lets
READY rise, then takes the supply from 1.08 to 0.75 V in 2 us, holds it there for 40 us and brings
it back to 1.08 V in 2 us. It ran once at slow_cold on the schematics of commit afc1d7c with
``make sag`` (``signoff sim sweeps/crossings.toml sag --corner slow_cold --samples 0 --out
build/sag``, 16 minutes). READY was never high while the supply was under 0.95 V
(ready_high_in_sag_ns 0). After the return READY rose 11.24 us after the supply passed 0.95 V,
8.35 us after VREF had settled within 1 mV (2.89 us).

The same bench on the old supervisor (commit c83978d) raised READY 11.5 us into the sag, with VREF
near 0.30 V, and kept it high through the return.
