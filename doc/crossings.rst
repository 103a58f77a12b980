Crossings
=========

CI runs every bench at tt, slow_cold (ss, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot
(ff, 1.32 V, 85 C, bcs). The specification's ranges also allow the crossings below, and each
leaf's shortest bench, the whole-circuit wake and the 1 ms supply ramp were run there once on the
schematics with ``make crossings`` (``signoff sim sweeps/crossings.toml dc trip slowramp wake
ramp --corner ...``, about 13 minutes on 8 cores). The figures are from that run on the working
tree of this revision.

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
     - 0.50119
     - 0.49665
     - 0.49878
     - 0.50153
     - 0.49798
     - 0.49894
     - 0.50161
   * - start-up decision under X1, mV (startup_trip_margin, at least 26)
     - 40.1
     - 99.9
     - 66.2
     - 70.6
     - 36.2
     - 53.2
     - 107.5
   * - VREF error when GOOD rises, DC sweep, mV (ready_after_settle_slow_ramp, at most 1)
     - 1.31
     - 0.01
     - 0.46
     - 0.01
     - 1.44
     - 0.48
     - 0.02
   * - VREF settled after PD falls, us (wake_settle, at most 15)
     - 5.36
     - 3.44
     - 3.58
     - 3.56
     - 4.23
     - 4.13
     - 4.07
   * - READY after PD falls, us (wake_ready, at most 15)
     - 13.26
     - 11.51
     - 11.58
     - 11.26
     - 12.39
     - 11.33
     - 11.89
   * - VREF at the end of the wake, V (function)
     - 0.50119
     - 0.49665
     - 0.49878
     - 0.50152
     - 0.49798
     - 0.49894
     - 0.50161
   * - enabled supply current, uA (idd_on is stated at tt)
     - 17.1
     - 20.8
     - 20.5
     - 17.7
     - 21.2
     - 20.8
     - 16.8
   * - supply where GOOD first rises on the 1 ms ramp, V
     - 0.736
     - 1.003
     - 0.733
     - 1.015
     - 1.014
     - 0.571
     - 0.540
   * - largest VREF error while GOOD is high on the 1 ms ramp, mV (good_after_settle_ramp, at most 1)
     - 189.2
     - 0.03
     - 240.3
     - 0.05
     - 1.46
     - 498.9
     - 501.5

Two kinds of miss remain, and both stand in the pending list.

- With 1.32 V at the end of the sweep in the cold (slow_cold_high, fast_cold), VREF is 1.3 to
  1.5 mV from its value at 1.32 V when GOOD rises near 1.02 V. This is the core's DC supply
  rejection over 1.02 to 1.32 V (about 48 dB), not dropout, so VREF has stopped moving with time
  there but still moves with the supply.
- On the 1 ms ramp GOOD rises early at four crossings, in dropout or with the core still off (see
  the design notes, GOOD at low supply on a slow ramp).

The start-up's decision at slow_cold_high sat at 21.1 mV in the first run of the crossings; the
sizes changed for it, see the design notes.

These runs used Gear integration, which the configurations asked for at the time.

Power cycle
-----------

The repower bench ramps the supply up over 1 us, holds it, takes it to zero for 20 us and ramps it
up again, with PD low and the clock running. ``make crossings`` runs it at tt, slow_cold, fast_hot
and fast_cold_low. Times are from the supply's second rise through half its value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - fast_cold_low
   * - VREF settled, us
     - 4.57
     - 7.02
     - 3.72
     - 5.43
   * - READY, us
     - 12.26
     - 14.58
     - 11.64
     - 12.83
   * - READY less settling, us
     - 7.69
     - 7.56
     - 7.92
     - 7.39

Under Gear the tt run stopped with 'timestep too small' in a Q1 unit at 1.35 us, during the first
rise, so it gave no figures. The tt column is from the same deck, rerun by hand in ngspice with
method=trap in place of method=gear and nothing else changed. The others are from ``make crossings``
under Gear. The configurations use the trapezoidal rule since (see the design notes, CPU time of
the clocked transients).
