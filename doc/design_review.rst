Design review
=============

The plan was reviewed once before any circuit was drawn, from the specification and the plan
alone, by working concrete cases through it by hand. Each finding below came with its failing
case, and the plan was fixed before design started. No limit was eased. Each finding names the
test or run that now covers it. Where that part of the project does not exist yet, the finding
names the part, and the part stands in ``signoff/pending``.

The figures in the last column come from the first whole-circuit cut on schematics, run bench by
bench with ``signoff sim signoff/embergap.toml BENCH`` at the corners named. The sign-off run of
commit 21e3db8 gave the same figures for every row that it judges (offset and trip included).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - R3/R1 near 10 from a VBE slope of -1.85 mV/K gives about 340 ppm/C. The kit gives about
       -1.56 mV/K against +0.19 mV/K for NF VT ln 8, so the ratio must be near 8.2.
     - Formula corrected with NF in the PTAT term. The ratio is taken from a sweep of the real
       clusters.
     - tc bench prints both slopes and the ratio that zeroes the slope at 25 C: -1.59 and
       0.192 mV/K, ratio 8.29 at tt (8.18 slow_cold, 8.36 fast_hot) against 101/12 = 8.42
       drawn. Box TC 6.6, 3.0 and 14.4 ppm/C.
   * - R2
     - high
     - A model with VT ln 8 in place of NF(T) VT ln 8 reads 1.3 to 6.7 mV low.
     - The model takes ΔVBE(T) from a block bench of the clusters.
     - Not built yet: the model and its bench (``model``), with a pytest case that forces NF = 1.
   * - R3
     - high
     - The seven-cluster fault moves VREF by about 15 mV, which the vref row catches only at some
       corners.
     - The fault is aimed at tc, and through the ΔVBE bench it moves the model.
     - Not built yet: the fault ``seven_clusters`` comes with the model.
   * - R4
     - medium
     - The offset gain is R4 / (R_X2 - R_X1), near 5, not R4/R1, and M2's error was not budgeted.
     - Gain in the plan, 6x6 clusters, large input pair, large PMOS sources.
     - offset bench: 1 mV in series with the amplifier input moves VREF by -4.97 and +4.95 mV
       at tt (gain 4.96, 4.98 at slow_cold, 4.96 at fast_hot). vref_sigma row on 50 seeds:
       3.05 mV. The 500-sample run with device groups switched off is not run yet.
   * - R5
     - low
     - X2 near 35 kohm, the mirror pole and GATE's load were left out of the pole list.
     - Pole list corrected.
     - loop bench prints the resistances: X1 13.6, X2 37.5 and mirror node 63.6 kohm at tt.
       Phase margin 63.9, 57.6 and 67.4 degrees at tt, slow_cold and fast_hot.
   * - R6
     - medium
     - The white density near 240 nV/rtHz gives about 76 uVrms before flicker noise, against the
       60 uVrms stretch row.
     - Budget in the plan. The row stays a printed stretch miss.
     - noise bench prints the density by device at 10 kHz: 388 nV/rtHz in all, M2 239, M3 152,
       load pair 114 and 109, input pair 99 each, R1 94, M1 86. 122 uVrms in the band at tt.
   * - R7
     - high
     - Without a power-on reset the sequencer counts on a slow supply ramp and READY rises about
       30 us before VREF settles.
     - Sequencer reset is PD or not GOOD. GOOD needs the core alive and VDD above the
       supervisor threshold.
     - startup bench on the whole macro with a 100 us ramp at every corner. Random flop states
       cannot be set through d_cosim here (its Verilator shim drops sim_args), and the 1 us ramp
       and the Icarus power-up test come with the logic bench.
   * - R8
     - high
     - A start-up that senses voltage lets X1 park in the false state at slow_cold.
     - Start-up senses current through one Q1 unit against a 10 nA pull-up.
     - trip bench: the decision sits 45.3, 43.1 and 48.2 mV below X1 in operation at tt,
       slow_cold and fast_hot, a Q1 unit current near a fifth of its working value. The 20-seed
       start-up run is not run yet.
   * - R9
     - high
     - With M1 to M3 at 20/10 the pair's output device falls out of saturation at slow_cold and
       the loop gain collapses.
     - GATE kept above 0.52 V at slow_cold.
     - M1 to M3 are 80/10, GATE sits at 0.576 V at slow_cold (VSG 0.504 V). The loop bench
       gives 37.3 dB of DC loop gain at slow_cold, and supply gives 47.9 dB.
   * - R10
     - high
     - A probe that leaves the tail's local loop closed reads gain where there is none.
     - BIAS brought out, probe ahead of every gate on GATE, voltage and current injection.
     - loop bench injects between the amplifier output and all gates on GATE, BIAS included, and
       fails with no unity crossing or a DC phase near 180 degrees. It was not yet checked on a
       circuit of known loop gain.
   * - R11
     - high
     - A .dc sweep falls into the false operating point at slow_cold.
     - Current-sensing start-up, and a state check in every DC bench.
     - dc, tc, supply, loop, noise and every mismatch sample check the drop across R1 (at least
       30 mV) and VREF (0.4 to 0.6 V) and fail otherwise. The smallest drop seen is 42.3 mV.
   * - R12
     - medium
     - DC rejection at slow_cold 42 dB with 20/10 sources.
     - Sources sized for rejection too.
     - supply bench: 57.5, 47.9 and 94.2 dB at tt, slow_cold and fast_hot.
   * - R13
     - medium
     - Thin-oxide NMOS leakage at 85 C on VREF or GATE moves VREF by millivolts.
     - VREF clamp, injection device and GATE pull-up in thick oxide.
     - tc at fast_hot (14.4 ppm/C) and pd at fast_hot (96.1 nA).
   * - R14
     - medium
     - d_cosim draws no current, so a running counter is invisible to idd_on.
     - The sequencer stops its own clock through a kit clock gate once READY is high.
     - wake bench takes idd_ua after READY. The flow's power report comes with the flow.
   * - R15
     - low
     - dac_bridge at 1.0 V into kit cells draws crowbar current at 1.32 V.
     - Bridge high level set to the supply.
     - pd and wake at fast_hot.
   * - R16
     - low
     - Unequal finger widths in the mirror give a systematic offset of about 0.6 mV.
     - Equal fingers in integer ratios.
     - Every mirror uses 10/10 um fingers of M1. dc at tt without mismatch reads 0.4997 V.
       The model comparison comes with the model.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - On a slow ramp READY follows GOOD by only 160 clock periods. If GOOD rises while the core
       is still in dropout at slow_cold, READY rises before VREF has settled, and a 100 us ramp
       hides it.
     - M1 to M3 sized for a VSG of 0.504 V at slow_cold, so the core leaves dropout below the
       supervisor threshold.
     - Own row ready_after_settle_slow_ramp on the slowramp bench, a DC sweep of VDD that stands
       for a 10 ms ramp. GOOD rises at 1.0095, 1.0235 and 0.9915 V, where VREF is 0.34, 0.43 and
       0.003 mV from its final value (limit 1 mV).
