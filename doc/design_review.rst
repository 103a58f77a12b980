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

Review of the first cut
-----------------------

After the first cut landed, its netlists, benches and records were read again, the power-down
current was split by block, and a few cases outside its benches were run. The findings below come
from that reading (T) and from the work that followed on the schematics, the crossings and the
drawn core (U). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - medium
     - The leaf schematics were written by a generator, every pin joined by a label and no wire.
     - Drawn by hand in xschem with wires. The generator and its lists are gone, and the Makefile
       netlists the .sch files.
     - Each exported netlist's device lines were compared, sorted, with the generator's export of
       the same circuit: identical for all four cells, selft=0 on every npn13G2.
   * - T2
     - medium
     - eg_startup and eg_supervisor carried no wire loads, and SN's swing sets the wake timing.
     - A cap_cpara on every net, 0.17 fF/um over sketched lengths.
     - Every bench that holds the two cells.
   * - T3
     - high
     - idd_pd 96.1 nA at fast_hot against 100 nA.
     - The split showed open thin-oxide paths in the amplifier's tail and the supervisor's
       comparator. Stacked tail switch, one thick-oxide supply switch for the supervisor, CO held
       low, thick-oxide cut-offs.
     - pd bench with the split by block: 68.5 nA at fast_hot with the core and amplifier extracted
       (sign-off run of commit 5f64e96).
   * - T4
     - high
     - A PD pulse during a wake stopped the slow_cold transient, and one of 200 dc samples had no
       operating point.
     - The pulse was not reproduced (13 pulse times tried). .nodeset at the working point in every
       DC bench.
     - toggle bench at every corner in CI. 500 dc samples at tt all converged (make
       mismatch-split).
   * - T5
     - medium
     - swapped_inputs took 11 of CI's 23 minutes on the startup bench.
     - Aimed at the wake bench's function row.
     - Caught at tt, slow_cold and fast_hot (VREF 1.02, 0.95 and 1.11 V).
   * - T6
     - high
     - selft=0 reached the netlists only through the generator, and the extracted units fall back
       to self-heating.
     - selft=0 on each instance in the drawn schematics. The configurations sign off on signoff's
       extraction with selft=0 put back on every unit, and the Makefile checks every unit it keeps
       (324, once the 76 dummies are dropped).
     - The dc bench on the extracted core converged at every corner. With self-heating it ran into
       the 30-minute limit.
   * - T7
     - medium
     - CI with the extracted core was estimated at 26 to 42 minutes.
     - KLU for every bench but .noise, the three configurations run side by side, the fault on a
       20 us bench, the trapezoidal rule, the extracted dummies dropped from the simulated netlist,
       and a 50 us start-up ramp (U8).
     - Wall times of each bench are recorded in the README from the CI run.
   * - T8
     - medium
     - A large series switch in the PMOS sources costs headroom and sigma.
     - Not needed; the leakage came from the leaves' NMOS paths.
     - pd bench.
   * - T9
     - low
     - With the device lists gone a clean clone would build no netlist.
     - The Makefile derives the netlists from the .sch files.
     - .ci/run on a clean clone.
   * - U1
     - high
     - A failed READY measure voided every wake run with the inputs swapped, so the planted fault
       was no catch.
     - The check is gone from the wake deck.
     - faults check in CI.
   * - U2
     - high
     - A thick-oxide tail switch starved the amplifier below 0.9 V in the cold: VREF 0.30 V at
       0.82 V, GOOD at 0.82 V on the slowramp bench.
     - A thin-oxide switch stacked on the tail.
     - slowramp at every corner.
   * - U3
     - high
     - On a 1 ms supply ramp GOOD was high at tt from 0.600 to 0.617 V (core off) and from 0.636 to
       0.671 V (dropout), and at slow_cold from 0.761 to 0.771 V. The first cut behaves the same.
     - A second sense that asked Q1 for about half its working current was tried and removed
       (F1, F2 below). A capacitor from VDD to SN pulls SN up at power-up. GOOD still rises early
       at tt, slow_cold and four crossings: open, in the pending list.
     - ramp bench and its row good_after_settle_ramp at every corner; the ramp at the crossings.
   * - U4
     - medium
     - The start-up's decision sat 21.1 mV under X1 at slow and cold with 1.32 V (limit 26 mV).
     - The pull-up MPS is 0.3/40 um and the sense has ten Q1 units (F3, F6 below).
     - trip bench at the crossings.
   * - U5
     - low
     - At slow and cold with 1.32 V, VREF is 1.3 mV from its value at 1.32 V when GOOD rises at
       1.03 V: the core's DC supply rejection, not dropout.
     - None yet; listed in the pending list.
     - slowramp bench at the crossings.
   * - U6
     - medium
     - Sparse took minutes for one operating point of the extracted core.
     - KLU, with Sparse kept for .noise.
     - Every DC bench.
   * - U7
     - medium
     - The power cycle at tt stopped with 'timestep too small' in a Q1 unit at 1.35 us under Gear.
     - The trapezoidal rule, under which the same deck runs through (VREF 0.4993 V, READY 7.69 us
       after settling).
     - repower bench at four corners (make crossings).
   * - U8
     - high
     - The 115 us startup deck ran into signoff's 30-minute limit with the core extracted. The CLK
       buffer's edges set the iteration count (14196 iterations over 3 us with the clock, 2330
       without).
     - A 50 us ramp ending at 65 us, still longer than the count between the CLK buffer's first
       edges and GOOD, reviewed below; trapezoidal rule; dummies dropped.
     - startup bench at every corner in CI.
   * - U9
     - low
     - The start-up decision and the wake had been shown on nominal parts only, and a weak seed
       could fail to start or settle late.
     - None needed. On 20 fixed seeds at tt and slow_cold every part started and woke: READY came
       8.40 us or more after settling on the ramp and 7.36 us or more on the wake.
     - make seeds, recorded in Mismatch.

Review of the changed start-up
------------------------------

The change to the start-up and the power-down paths was reviewed before it was kept, by one
reviewer given the specification, the plan and the changed sections. The reviewer worked cases
by hand and in trial decks of a representative core of its own, so its figures come from that
deck, not from the project's benches. The changed plan then carried a second sense that held ALIVE
low unless Q1 carried about half its working current. The review's findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - The second sense's threshold rises to 88% of Q1's working current at fast and cold, because
       its narrow PMOS copy carries 1.16 to 1.56 times its width share and stays flat while Q1's
       current falls with temperature, so a part whose sense units are 1.25 sigma small loses
       READY.
     - The second sense was removed.
     - wake at the crossings fast_cold and fast_cold_low (READY at 12.4 and 11.3 us).
   * - F2
     - high
     - In deep dropout at slow and hot the second sense's reference collapses with GATE, and GOOD
       stayed high for 17.6 us at 0.61 V on a 10 ms ramp in the trial deck.
     - None that holds; the early GOOD on slow ramps stays open.
     - ramp bench row good_after_settle_ramp, pending.
   * - F3
     - high
     - After the kick only SN's re-arming catches a core that falls back off, and the slow pull-up
       into SN's capacitance takes about 13 us at slow and cold.
     - MPS shortened to 0.3/40 um (about 37 nA at tt), ten sense units, SN's power-up capacitor
       only 37 fF, and CO held low whenever ALIVE is low.
     - wake at slow_cold_high: the core fell back for 0.16 us and READY came at 13.3 us. Power
       cycle bench at four corners (make crossings).
   * - F4
     - medium
     - Hysteresis could carry a dropout decision of the comparator upward.
     - CO held low whenever ALIVE is low, so GOOD needs a fresh rising decision.
     - slowramp and ramp benches.
   * - F5
     - medium
     - The second sense's filter was slow in both directions and passed supply dips.
     - Removed with the second sense.
     - None.
   * - F6
     - low
     - The start-up's decision at fast and cold with 1.32 V sits about 31 mV under X1, close to the
       26 mV row with mismatch.
     - Ten sense units.
     - trip bench at fast_cold: 36.2 mV.
   * - F7
     - low
     - GOOD rises at 1.003 to 1.030 V, above the plan's 0.95 to 1.01 V, with no budget for the
       comparator's offset or the divider's mismatch.
     - None yet.
     - slowramp bench at every corner; a mismatch run of the threshold is listed as not done.

Review of the shorter start-up ramp
-----------------------------------

The change to a 50 us start-up ramp and to the trapezoidal rule (U8) was reviewed by one reviewer
given only the specification, the plan and the changed section. Its figures come from arithmetic
on the plan's numbers and from small trial decks of its own, not from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - From the plan's figures, one 65 us startup run would take 21 to 38 minutes of one core,
       because the kit's CLK buffer switches rail to rail from 0.27 to 0.50 V of VDD, so nearly
       every clock period of the ramp is simulated in full.
     - None beyond U8. The one-bench runs of this change took 16 minutes at slow_cold on a loaded
       machine.
     - Wall time of every bench in the CI run, recorded in the README.
   * - C2
     - medium
     - ngspice on this machine runs two threads unless told otherwise, which would put sixteen
       threads on eight cores.
     - None needed. signoff's ngspice processes run one thread each (one thread in /proc for the
       processes of the seeds run that were read).
     - None.
   * - C3
     - medium
     - A sequencer whose reset missed GOOD would count from the first clock edge, and on a 50 us
       ramp its READY would come above the core's dropout, where VREF might already be within
       1 mV.
     - None needed. The bridge reads CLK at half the corner's supply, so such a sequencer starts
       counting at 25 us and raises READY near 35.2 us, while VREF settles at 45.5, 49.9 and 40.2 us
       at tt, slow_cold and fast_hot (startup bench, one-bench runs of this change).
     - The startup deck of the one-bench tt run, rerun by hand in ngspice with a sequencer whose
       reset is PD alone: READY rose at 26.8 us and VREF settled at 43.6 us, a margin of -16.8 us,
       so the slip is caught.
   * - C4
     - low
     - The startup bench shows the whole macro at one slope only. On a slower real ramp a GOOD that
       rises before VREF has settled would pass it.
     - The slow-ramp guarantee rests on ready_after_settle_slow_ramp and good_after_settle_ramp,
       and the latter is open.
     - slowramp and ramp benches at every corner.
   * - C5
     - low
     - Under the trapezoidal rule the supply current rings within each clock phase in a trial deck,
       so a reading at one instant can be off by the whole DC current. The mean over whole periods
       was within 1% of a tight reference.
     - None needed. idd_ua is the mean over 16 to 20 us of the wake, 64 whole clock periods.
     - wake bench.

The reviewer found the trapezoidal rule sound for the settling figure in its trial deck (1.3240 us
against 1.3237 us for Gear and for a tenfold tighter tolerance) and saw Gear stop with 'timestep
too small' at a clock edge in an npn13G2, where the trapezoidal rule ran through.

Review of the extracted core and of the quiet-output plan
---------------------------------------------------------

After eg_core and eg_amp were drawn and the model, the sequencer's checks and the datasheet
landed, the plan's section on every supply state and the quiet output was reviewed, together with
some cases outside the project's benches (a longer sag below the range with the clock running
among them). The review's findings U1 to U10 are in the plan's design review. The five below are
those of GOOD, the window and the cold rejection. U3 to U6 (the quiet output and the model's
noise) and U10 (the flat extraction of eg_analog) join this table with the parts that build them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - high
     - GOOD read good with the core off or in dropout. On the 1 ms ramp from zero it rose at
       0.602 V at tt with VREF 261.5 mV off and at 0.731 V at slow_cold. On the new benches, with
       the old supervisor, GOOD was high for 5.0 us on the 0.6 V plateau at tt, came back high from
       0.628 to 0.574 V on the fall at tt, and with the clock running READY rose 11.5 us into a
       sag to 0.75 V at slow_cold. ALIVE read high when the start-up's pull-up could not lift SN,
       and in dropout VC fell under the supply tap.
     - ALIVE is a mirror of four Q1 units that lifts SP against a thin-oxide stack, with a second
       pull-down while SP is low. The comparator's output has a weak pull-down of its own. A dropout
       detector, one npn13G2 unit on a tap near the top of the divider with a weak PMOS mirror,
       holds GOOD low below about 0.77, 0.93 and 0.65 V at tt, slow_cold and fast_hot (hand DC
       sweeps), 40 mV or more above the core's dropout at every corner and crossing.
     - ramp, fall, lowsupply and window at every corner in CI (rows good_after_settle_ramp,
       good_after_settle_fall, lowsupply_good_low, good_window_vref); the same benches at the seven
       crossings and the clocked sag at slow_cold (make crossings, make sag, recorded in
       Crossings).
   * - U2
     - medium
     - ready_after_settle_slow_ramp missed at slow and cold and at fast and cold with 1.32 V
       (1.31 and 1.44 mV against 1 mV), from about 48 dB of DC rejection in the cold.
     - A cascode on M3 whose gate comes from a source follower on X1, so M3's drain follows X1
       within about 0.03 V. R3 recentred at 99 units a leg.
     - supply and slowramp at every corner in CI (rows psrr_dc, psrr_dc_aim at 55 dB,
       ready_after_settle_slow_ramp); supply, tc and slowramp at the crossings; loop, offset,
       vref_sigma and tc rerun in CI. The plan's 10 ppm/C aim for tc is missed and listed (tc_aim).
   * - U7
     - medium
     - READY could be high near 1.0 V after a sag by construction, against a 1.0 V bound, and the
       supervisor's threshold had no mismatch run.
     - GOOD's window stated in volts: rising threshold between 0.95 V plus 3 sigma and 1.08 V
       less 3 sigma, falling threshold at least 0.95 V, and VREF within 1 mV whenever GOOD is
       high above it. Sigma from 200 fixed mismatch seeds at tt and slow_cold.
     - window bench at every corner in CI (rows good_rise_window_low, good_rise_window_high,
       good_fall_min, good_window_vref); make supervisor-mismatch, recorded in Mismatch.
   * - U8
     - medium
     - On a fall to zero the run's last point is 0 V, so a row against the final value fails by
       definition while GOOD is high at the start.
     - The fall bench compares VREF with its value before the fall begins, and fails when GOOD is
       low there.
     - fall bench at every corner in CI (row good_after_settle_fall) and at the crossings.
   * - U9
     - medium
     - A lowsupply bench with the clock running would take about 30 minutes a corner.
     - lowsupply runs eg_analog without the clock (the sequencer resets at once on GOOD low), and
       the clocked sag runs once by hand.
     - lowsupply in CI; make sag, recorded in Crossings.

Review of the supply-state step, and of the centring, model and CI plan
-----------------------------------------------------------------------

After GOOD became a positive proof and M3 got its cascode, a clean CI run on a slower machine
failed after 40 minutes on the model bench's time-out at fast_hot, with every other locked row met.
The plan's section on the centring, the model's convergence and CI's cost was then reviewed by hand
calculation and one trial of the loop probe's known case. The findings V1 to V9 are in the plan's
design review; V10 and V11 (the wake on mismatch seeds outside the project's) join this table with
the quiet output, which changes that transient. Budgets in time are given in reference wakes: the
20 us wake at tt of commit 20792e4 run alone on the same machine, which took 165 s of CPU time
(164.5 s user and 0.6 s sys, 2 min 45 s of wall time) on the machine of the CI run of commit
9e44a6b, and 152 s (150.9 s user and 0.7 s sys, 2 min 31 s of wall time) on the machine of the CI
run of commit 9d0fb37.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - CI failed on a clean clone: the model bench at fast_hot had not finished after its 20
       minutes. Its forced-current DC sweeps of the extracted core went through gmin and then
       source stepping, 6 to 8.5 minutes a sweep at every corner.
     - The model's decks solve with KLU at reltol 1e-6 and a current tolerance of 10 pA, which
       the off fingers of the extracted sources need, with the follower's nodes pinned while the
       sources are off, sweeps that alternate direction or start at the model's working point, and
       the start-up's sense in a deck of its own. The bench took 51, 56 and 92 s of CPU at tt,
       slow_cold and fast_hot (0.31 to 0.56 reference wakes, commit dbde369). Three operating
       points at fast_hot still passed through gmin stepping, from Q1 held below 0.5 V when hot;
       every analysis of the sources deck now sweeps X1 down from 0.6 V, and the noise deck's
       nodeset leaves X1 free, so no stepping line remains.
     - model bench at every corner in CI (rows model_agreement, model_noise, model_stepping), with
       its time in the README's table.
   * - V2
     - high
     - VREF sat 1.8 to 7.1 mV above 0.500 V at every corner and crossing once R3 went to 99 units,
       and the model's yield into 0.4925 to 0.5075 V fell to about 87% at tt and 71% at slow_cold.
     - R4 at 47.6 units, 47 in series with one segment in parallel with a segment and a parallel
       pair, every segment the unit. VREF 0.500501, 0.502021 and 0.497630 V at tt, slow_cold and
       fast_hot (mean 0.500051 V), 0.49759 to 0.50292 V at the seven crossings, box TC unchanged
       (12.0, 17.5 and 23.3 ppm/C).
     - dc and tc at the three corners in CI, dc at the crossings (Crossings), make yield (Error
       model). eg_core SIGNOFF PASS with the new R4.
   * - V3
     - medium
     - Even a clean sweep of the model's decks took about 30 s with Sparse at reltol 1e-6, and
       each sweep after an alter started 125 K from its last point.
     - KLU, checked once against Sparse on every deck at the three corners (largest difference
       0.56 uV at VREF); the macro deck's sweeps start at 25 C from the model's working point; a
       10 C grid for the blocks, which moved the model's curve by at most 4 uV against a 5 C grid.
     - make model-solver-check (Error model).
   * - V4
     - high
     - The loop bench built its own amplifier instance, so swapped_inputs, which edits eg_analog's
       amplifier line, and any wiring slip in eg_analog never reached it.
     - eg_analog is eg_loop with the amplifier's output on GATE, and the loop bench opens the same
       eg_loop between AOUT and GATE. A DC servo on the core's own sign, out of every frequency that
       the probe reads, holds an inverted loop at its balance instead of the latch that gmin
       stepping finds.
     - swapped_inputs aimed at the loop bench's DC phase row (loop_dc_phase) at every corner in CI.
   * - V5
     - high
     - An inverted loop passed loop_phase_margin: the probe's known case with its sign flipped
       printed a DC phase of 179.94 degrees and a margin of 234.5 degrees, and the bench's only
       flag was an error line, which voids the run and catches nothing.
     - The DC phase is printed as a figure and held within 90 degrees of zero by the project's row
       loop_dc_phase; the error line is gone.
     - pytest cases on the inverted known case (tests/cases/loop_inverted.sp); loop at every corner
       in CI, with and without swapped_inputs (DC phase 179.984 to 179.989 degrees with it).
   * - V6
     - medium
     - The whole CI run used 217 CPU-minutes, 43 reference wakes, and 8 of wall time, against 32
       and 5; the clocked transients took about 110 CPU-minutes of it.
     - ngspice lowered the truncation tolerance from 7 to 1 for the whole circuit because of the
       sequencer's bridges; xtrtol puts it back, which halves the clocked transients. swapped_inputs
       reruns the loop bench instead of the wake. The CI run of commit 9e44a6b took
       46 min 47 s of CPU time (17.0 reference wakes) and 6 min 40 s of wall time (2.4), and
       that of commit 9d0fb37 50 min 15 s (19.9) and 7 min 8 s (2.8).
     - `time bash .ci/run` on a clean clone, with each bench's time in the README (sweeps/bench_times.py).
   * - V7
     - medium
     - The model's agreement grew from 0.145 to 1.085 mV at fast_hot when the cascode went in.
     - M3's current is read as VREF / R4 plus what the VREF source still supplies, because the
       off point's current held M3's own leakage through the cascode (0.1% of the branch). M3's
       drain voltage was already right in the sources deck. The agreement is 0.085 to 0.215 mV,
       inside the 0.5 mV aim (make yield at commit cc50f7b).
     - model bench at the three corners in CI (model_agreement).
   * - V8
     - low
     - make plots imports matplotlib, which nothing in the README's set-up installed.
     - The set-up installs the project with its test and plots extras (pyproject.toml).
     - In the CI run's clone of commit 9e44a6b, a fresh virtual environment given the README's
       set-up ran make plots through, writing the five curves.
   * - V9
     - low
     - The pending row on the supervisor's outlying mismatch samples rested on DC sweeps alone.
     - Each of the fourteen samples through the 1 ms ramp, the 1 ms fall and a slow dip to 0.9 V
       and back: GOOD's thresholds 1.011 to 1.054 V, VREF within 0.132 mV while GOOD is high. One
       fall stopped numerically and went through with reltol 1e-4. The row is closed.
     - make outliers, recorded in Mismatch.

Findings on the quiet output
----------------------------

The plan's design review (Review of the extracted core and of the quiet-output plan, and Review of
the supply-state step, and of the centring, model and CI plan) found U3, U5 and U6 in the plan of
the quiet output and V10 and V11 in the wake on mismatch seeds. These identifiers are the plan
review's own; the U rows of the table above are other findings. Each is closed here with the filter
built (eg_filter) and judged with eg_core and eg_amp extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U3
     - medium
     - Both stretch rows were missed: noise 116.0 to 124.5 uVrms against 60, psrr_1mhz 22.4 dB at
       slow_cold against 25 (CI run of commit 9d0fb37). No sizing inside 25 uA reaches 60 uVrms.
     - eg_filter between the core's R4 node (VRAW) and the pin: R_F of 28 rhigh segments (20.7
       Mohm), C_F a 4 pF cap_cmim, a bypass closed until READY and a clamp on the pin side.
     - noise and supply with the bypass open at every corner in CI (rows noise, psrr_1mhz, and the
       project's binding noise_after_ready); the fault open_bypass on noise_after_ready; the wake's
       bypass_step and the dc bench's bypass_dc_difference at every corner.
   * - U5
     - high
     - A thick-oxide bypass cannot close at slow_cold; VREF would charge through R_F.
     - A thin-oxide NMOS: 1/0.13 um measured 62 kohm at slow_cold, so the bypass is 7/0.13 um, about
       9 kohm. Its compensating dummy is thick oxide, because a thin-oxide dummy's gate leaked 64 pA
       into VREF at fast_hot (Design notes, The thin-oxide dummy's gate leakage through R_F).
     - wake at slow_cold in CI; dc (bypass_dc_difference) and tc at fast_hot with the bypass open.
   * - U6
     - high
     - With too large a C_F VREF settles after READY, and a wake bench that takes its final value
       from the end of its run calls a VREF that still creeps with the filter's time constant
       settled.
     - C_F 4 pF (10.40 us of settling at slow_cold with 5 pF, over the plan's 10 us aim); R_F's taps
       tied to VRAW while the bypass is closed, so that R_F's own capacitance does not hold VREF
       back; the wake bench takes VREF's final value from an operating point of the same netlist
       after READY (embergap.final_bench).
     - wake at every corner in CI with that final value; noise at fast_hot.
   * - V10
     - high
     - On one of eight seeds outside the project's at slow_cold, ALIVE dropped for 0.12 us after the
       clamp's release, GOOD fell, the count restarted and READY came 13.64 us after PD.
     - The wake with the filter, whose C_F slows VREF's rise after the clamp's release, on 20 fixed
       seeds at tt, slow_cold and fast_hot, with GOOD saved and its falls between its first rise
       and READY counted (good_drops): no seed's GOOD fell, and READY came 11.20 to 11.83 us after
       PD. No change to ALIVE was needed on these seeds; the reviewer's seeds are not the
       project's and were not rerun.
     - make seeds, recorded in Mismatch (rows wake_good_drops_seeds, at most 0, and
       wake_ready_time_seeds, at most 13 us).
   * - V11
     - low
     - One fast_hot seed stopped with 'timestep too small' under the trapezoidal rule.
     - A run that stops numerically is a failed run. With the filter the nominal wake and toggle at
       tt stopped the same way under the trapezoidal rule during the start-up's kick, and three of
       20 fast_hot seeds under Gear at the default tolerance; the damped trapezoidal rule then stopped
       on the fastramp deck at tt. The clocked decks in CI run under Gear, which ran all four
       through at the three corners; the seed runs that stopped are recorded in Mismatch, and the
       root cause is not found (Design notes, The wake under the trapezoidal rule).
     - make seeds at the three corners (Mismatch); wake at every corner in CI.

Finding at the crossings of fast MOS and slow passives
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - X1
     - high
     - ff MOS, wcs passives, 1.08 V, -40 C: the dropout detector held GOOD low up to 1.16 V, so
       READY never rose.
     - rppd emitter string, long bias copy, stack on a lower tap.
     - make crossings, supervisor-grid, supervisor-mismatch.

Finding in the datasheet
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - medium
     - Tables and text gave figures from before the quiet output as the macro's; VDD's power-down
       figure left out the sequencer's leakage.
     - Every figure from one CI run; the leakage stated as not simulated.
     - CI run of commit 3864688.
