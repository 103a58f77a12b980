# Embergap

Embergap is a sub-1 V current-mode bandgap reference macro for IHP SG13G2. It gives 0.50 V from
the 1.2 V core supply into a 2 pF high-impedance input, powers down between radio packets, and
raises READY once VREF has settled, within 15 us of PD falling. It has no trim.

The core follows the current-feedback scheme of A Low Voltage CMOS Bandgap Reference (Zhu Lei et
al., Research and Progress of Solid State Electronics, 2005, section 3). Two npn13G2 clusters in
an 8:1 emitter ratio put ΔVBE across R1, two matched R3 legs add a VBE current, and three matched
PMOS sources copy the sum into R4, which sets VREF. A single-stage amplifier holds X1 and X2
equal and drives the PMOS gates. M3 feeds R4 through a cascode whose gate sits one NMOS VGS under
X1, so that M3 sees the same drain voltage as M1 and M2 and the supply does not reach VREF through
them.

```
                 VDD
        +---------+---------+--------------+
        |         |         |              |
       M1        M2        M3         eg_supervisor --- GOOD --+
        |         |         |          (VDD divider        |
  X1 ---+   X2 ---+     MC (cascode,    against a VREF     v
  |     |   |     |      gate one VGS   copy, dropout  +---------+
 Q1    R3A  R1   R3B     under X1)      detector)      | eg_seq  |  d_cosim
 x36    |   |     |         |                          | (READY, |<-- CLK
  |     |  Q2     |  VRAW --+          eg_startup      | release)|<-- PD
 VSS   VSS x288  VSS        |          (mirrors Q1's   +---------+
                            R4          current, kicks     |   |
                            |           GATE)      READY <--+   +-> clamps
                           VSS                              |
                                                            v bypass
        VRAW --+-- R_F (28 rhigh segments, 20.7 Mohm) --+-- VREF
               |                                         |
               +---- bypass, closed until READY ---------+
                                                         C_F 4 pF, clamp
                          eg_filter

  eg_amp: X2 (+), X1 (-) ---> GATE (M1, M2, M3)
```

| cell | view | ports |
|---|---|---|
| eg_core | xschem, KLayout script | VDD VSS GATE X1 X2 VREF EN ENB CLAMP |
| eg_amp | xschem, KLayout script | VDD VSS INP INN OUT BIAS EN ENB |
| eg_startup | xschem | VDD VSS SENSE KICK ALIVE EN ENB |
| eg_supervisor | xschem | VDD VSS GATE ALIVE GOOD EN ENB |
| eg_filter | xschem | VSS VRAW VREF BYP BYPB CLAMP |
| eg_loop | SPICE | VDD VSS PD RELEASE READY VREF GOOD AOUT GATE |
| eg_analog | SPICE | VDD VSS PD RELEASE READY VREF GOOD |
| embergap | SPICE | VDD VSS PD CLK VREF READY |
| eg_seq | SystemVerilog | clk pd good vref_release ready |

The five leaf schematics in `xschem/` are drawn with wires, with the reason for each size beside
its device, and the Makefile exports them to SPICE. `spice/embergap.spice` holds the levels
above them, and the sequencer runs inside ngspice through d_cosim with Verilator. eg_loop is the
whole analog part with the amplifier's output brought out as AOUT; eg_analog is eg_loop with AOUT
on GATE, and the loop bench opens the same eg_loop between AOUT and GATE, so that it sees the
macro's own wiring.

The quiet output, eg_filter, sits between the core's R4 node (VRAW) and the VREF pin. While READY
is low its bypass (a 7/0.13 um NMOS, with three small switches on R_F's taps) holds VREF on VRAW,
so VREF settles with the core; once READY rises the bypass opens and R_F with C_F and the load
filters VREF at about 1.2 kHz, which takes the noise from 10 Hz to 100 kHz from about 120 to about
43 uVrms. The bypass is driven from the sequencer's ready output through kit inverters inside
eg_loop, so the macro keeps its six ports. With the bypass open VREF follows the core with a time
constant near 130 us at tt, and the wake bench takes VREF's final value from an operating point of
the same netlist after READY (`embergap/final_bench.py`).

## Layout

eg_core and eg_amp, the cells whose matching sets VREF, are drawn by one KLayout script each
(`layout/eg_core.py`, `layout/eg_amp.py`) from the kit's PCells and the npn13G2 cell of
sg13g2_pr.gds. In eg_core, Q1's 36 units sit in the centre of a 3 by 3 array of 6 by 6 clusters
with Q2's 288 units around them and a ring of dummy units. R1, R3A, R3B and R4 are equal rppd
segments, interdigitated with dummies at both ends. R4 is 47 units in series with 0.6 of a unit,
one segment in parallel with a segment and a parallel pair, so that VREF sits on 0.500 V with every
segment the unit, and M1 to M3 are interdigitated finger by
finger with dummy fingers. M3's cascode and the follower that biases it sit in the free corner
right of the bipolar array, with M3's drain brought there on Metal4. In eg_amp the input pair is a common-centroid cross-quad of four
12.5 um fingers a side with dummies, the load pair is interdigitated, and CC is a cap_cmim.

![eg_core](doc/eg_core.png)

![eg_amp](doc/eg_amp.png)

signoff checks both cells for DRC and LVS and extracts them. Magic writes each npn13G2 with its
emitter size alone, so its units would come back with the kit's self-heating default. The Makefile
therefore makes the core's simulated netlist from signoff's extraction with selft=0 on every unit
and the dummies (every terminal on one net) dropped, and the configurations sign off on it.

The datasheet (Datasheet, in doc/) gives the pins, operating conditions, every row with its run,
the curves and application notes. The error model and its yield record are in Error model.

## Results

The figures below come from the `bash .ci/run` of commit 9d0fb37 on a clean clone with an empty
HOME and ../shared beside it, which ended green in 7 min 8 s on 8 cores (07:23 to 07:30), with
eg_core and eg_amp SIGNOFF PASS and embergap SIGNOFF OPEN on its pending list. Its `signoff run` of
each configuration judged the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives
and bipolars) and fast_hot (ff, 1.32 V, 85 C, bcs), with vref_sigma from 50 fixed mismatch seeds
at tt. In every row of the macro, eg_core and eg_amp are their extracted layouts, and eg_startup,
eg_supervisor and the kit's logic cells are their schematic netlists, with estimated wire loads.
signoff's table labels the macro's rows "on the schematic", but the netlists in its run folders
hold the extracted eg_core and eg_amp. The three planted faults (swapped_inputs, now on the loop
bench's DC phase, early_ready and seven_clusters) were caught.

| row | what | limit | worst | at | over the corners | status |
|---|---|---|---|---|---|---|
| vref | VREF, enabled | 0.485 to 0.515 V | 0.49763 V | fast_hot | 0.49763 to 0.50202 V (tt 0.50050 V) | met |
| tc | box temperature coefficient | at most 60 ppm/C | 23.3 ppm/C | fast_hot | 12.0 to 23.3 ppm/C | met |
| vref_sigma | untrimmed VREF sigma, 50 seeds | at most 4 mV | 2.53 mV | tt |  | met |
| psrr_dc | DC supply rejection | at least 45 dB | 71.4 dB | tt | 71.4 to 79.3 dB | met |
| wake_settle | VREF within 1 mV after PD falls | at most 15 us | 5.22 us | slow_cold | 3.64 to 5.22 us | met |
| wake_ready | READY after PD falls | at most 15 us | 11.89 us | slow_cold | 11.26 to 11.89 us | met |
| ready_after_settle | READY less settling, wake | at least 0 us | 6.67 us | slow_cold | 6.67 to 7.62 us | met |
| ready_after_settle_ramp | READY less settling, 50 us ramp | at least 0 us | 8.15 us | fast_hot | 8.15 to 8.35 us | met |
| idd_on | enabled supply current | at most 25 uA | 20.59 uA | tt |  | met |
| idd_pd | power-down current, clock stopped | at most 100 nA | 74.4 nA | fast_hot |  | met |
| function_tt | VREF after the whole-circuit wake-up | 0.485 to 0.515 V | 0.50050 V | tt |  | met |
| function | the same at every corner | 0.485 to 0.515 V | 0.49763 V | fast_hot | 0.49763 to 0.50202 V | met |
| loop_phase_margin | core loop phase margin | at least 45 deg | 55.8 deg | slow_cold | 55.8 to 67.3 deg | met |
| startup | VREF after the 50 us ramp | 0.485 to 0.515 V | 0.49763 V | fast_hot | 0.49763 to 0.50202 V | met |
| model_agreement | model against transistors | at most 1.5 mV | 0.215 mV | fast_hot | 0.085 to 0.215 mV | met |
| logic_bench, logic_reset, logic_bench_routed | sequencer bench, reset test, routed netlist | 0 failures | 0, 0, 0 | tt |  | met |
| flow_route, flow_setup, flow_hold | sequencer flow (stock OpenROAD) | 0 violations, slack at least 0 | 0, 4.40 ns, 0.099 ns | tt |  | met |
| psrr_1mhz | rejection at 1 MHz (stretch) | at least 25 dB | 22.4 dB | slow_cold | 22.4 to 28.2 dB | missed, listed |
| noise | noise 10 Hz to 100 kHz, .noise estimate (stretch) | at most 60 uVrms | 124.5 uVrms | fast_hot | 116.0 to 124.5 uVrms | missed, listed |
| loop_dc_phase | the loop's phase at DC (own row) | within 90 deg of 0 | -0.016 deg | fast_hot | -0.011 to -0.016 deg | met |
| ready_after_settle_slow_ramp | VREF error when GOOD rises, DC ramp (own row) | at most 1 mV | 0.045 mV | tt | 0.020 to 0.045 mV | met |
| psrr_dc_aim | DC rejection, the plan's aim (own row) | at least 55 dB | 71.4 dB | tt | 71.4 to 79.3 dB | met |
| tc_aim | box TC, the plan's aim (own row) | at most 10 ppm/C | 23.3 ppm/C | fast_hot | 12.0 to 23.3 ppm/C | missed, listed |
| ready_after_settle_fast_ramp | READY less settling, 1 us ramp (own row) | at least 0 us | 6.67 us | slow_cold | 6.67 to 7.61 us | met |
| offset_gain | input error gain to VREF (own row) | at most 5.3 | 4.98 | slow_cold | 4.94 to 4.98 | met |
| startup_trip_margin | start-up decision below X1 (own row) | at least 26 mV | 48.1 mV | slow_cold | 48.1 to 74.2 mV | met |
| ready_after_settle_toggle | READY less settling, PD pulsed (own row) | at least 0 us | 7.03 us | slow_cold | 7.03 to 8.50 us | met |
| ready_fall_on_pd | READY's fall after PD rises (own row) | at most 20 ns | 3.33 ns | slow_cold | 2.82 to 3.33 ns | met |
| good_after_settle_ramp | VREF error while GOOD is high, 1 ms ramp (own row) | at most 1 mV | 0.084 mV | tt | 0.031 to 0.084 mV | met |
| good_after_settle_fall | VREF error while GOOD is high, 1 ms fall (own row) | at most 1 mV | 0.094 mV | fast_hot | 0.038 to 0.094 mV | met |
| lowsupply_good_low | GOOD high on plateaus 0.4 to 0.95 V (own row) | 0 ns | 0 ns | every corner |  | met |
| good_rise_window_low, good_rise_window_high | GOOD's rising threshold (own rows) | 0.973 to 1.057 V | 1.0465 V | slow_cold | 1.0265 to 1.0465 V | met |
| good_fall_min | GOOD's falling threshold (own row) | at least 0.95 V | 1.0155 V | fast_hot | 1.0155 to 1.0285 V | met |
| good_window_vref | VREF error while GOOD is high, DC sweep down (own row) | at most 1 mV | 0.048 mV | tt | 0.023 to 0.048 mV | met |
| model_noise | model's rms noise against the transistors' (own row) | within 10% | 1.62% | fast_hot | 0.81 to 1.62% | met |
| model_stepping | stepping lines in the model bench's logs (own row) | 0 | 0 | every corner |  | met |

The mean of the three corners' VREF is 0.50005 V. The drawn cells' own configurations ended
SIGNOFF PASS in the same run, each with zero DRC errors, an LVS match and its row met extracted
(vref for eg_core, loop_phase_margin for eg_amp, whose loop bench also judges loop_dc_phase). GOOD's thresholds over 200 fixed mismatch seeds,
the outlying seeds through supply transients, the crossings, the power cycle and the clocked sag
are recorded in Mismatch and Crossings, with the commands that made them.

### Run times

Budgets of time are counted in reference wakes: one run of the 20 us wake at tt of commit 20792e4
(`signoff sim signoff/embergap.toml wake --corner tt --samples 0`) alone on the same machine. On the
machine of the CI run above, after that run, it took 2 min 31 s of wall time and 152 s of CPU time
(150.9 s user, 0.7 s sys). The whole `bash .ci/run` took 7 min 8 s of wall time, 2.8 reference
wakes, and 50 min 15 s of CPU time (49 min 36 s user, 39 s sys), 19.9 reference wakes, against
budgets of 5 and 32.

The table gives the time of each bench run in that CI run, in minutes, from its deck or command
file to its last log, with the three configurations sharing the 8 cores (`python3
sweeps/bench_times.py` on the run's build/signoff folders). One ngspice run takes one core, so
this is close to each run's CPU time. Fault reruns are named after their fault. Every bench's
longest run is under half of its time limit (signoff's 30 minutes, 6 for the model bench).

| bench | tt | slow_cold | fast_hot | total | reference wakes |
|---|---|---|---|---|---|
| startup (65 us, clock running) | 4.2 | 4.3 | 4.3 | 12.7 | 5.0 |
| noise | 1.4 | 2.3 | 1.1 | 4.9 | 1.9 |
| wake (20 us, clock running) | 1.3 | 1.5 | 1.6 | 4.5 | 1.8 |
| fastramp (20 us, clock running) | 1.4 | 1.5 | 1.5 | 4.4 | 1.7 |
| toggle (17 us, clock running) | 1.0 | 1.2 | 1.3 | 3.5 | 1.4 |
| fall (1.2 ms, no clock) | 1.1 | 1.1 | 1.1 | 3.3 | 1.3 |
| ramp (1 ms, no clock) | 0.9 | 0.9 | 1.0 | 2.8 | 1.1 |
| model (command, block benches) | 0.8 | 0.9 | 0.9 | 2.6 | 1.0 |
| dc (with 50 mismatch samples at tt) | 2.2 | 0.1 | 0.1 | 2.5 | 1.0 |
| lowsupply (76 us, no clock) | 0.7 | 0.7 | 0.7 | 2.1 | 0.8 |
| loop (embergap and eg_amp) | 0.5 | 0.5 | 0.4 | 1.4 | 0.6 |
| flow (stock OpenROAD) | 1.0 |  |  | 1.0 | 0.4 |
| tc, pd, window, slowramp, trip, supply, offset, rtl | under 0.6 in all | | | 3.0 | 1.2 |
| swapped_inputs: loop, seven_clusters: tc, early_ready: rtl | 0.2 | 0.3 | 0.2 | 0.7 | 0.3 |

The runs add up to 49.5 minutes. In the CI run of commit 20792e4 the whole run had used 217
CPU-minutes on a slower machine (43 reference wakes there, where one took about 300 s). Three
changes took out most of it: the clocked transients run at ngspice's default truncation tolerance
(Design notes, Truncation tolerance with the sequencer in the deck), the model bench's decks
solve with KLU from near starts with no gmin or source stepping (1.0 reference wake in all against
about 10), and swapped_inputs reruns the loop bench instead of the wake.

## Sweeps outside CI

| command | what | record |
|---|---|---|
| `make crossings` | each leaf's shortest bench, supply and tc, the wake, the 1 ms ramp and fall, the low-supply plateaus, GOOD's window and a power cycle at the corners that CI does not run | Crossings |
| `make sag` | a sag to 0.75 V for 40 us with the clock running, at slow_cold | Crossings |
| `make supervisor-mismatch` | GOOD's rising and falling thresholds on 200 fixed seeds at tt and slow_cold | Mismatch |
| `make mismatch-split` | 500 dc samples at tt with each device group's mismatch switched off in turn | Mismatch |
| `make outliers` | the supervisor-mismatch samples without a clean DC window, through the 1 ms ramp, the 1 ms fall and a slow dip to 0.9 V and back | Mismatch |
| `make seeds` | the wake on 20 fixed mismatch seeds at tt, slow_cold and fast_hot, with GOOD's falls before READY counted | Mismatch |
| `make seeds-startup` | the start-up on 20 fixed mismatch seeds at tt and slow_cold | Mismatch |
| `make yield` | the model bench at three corners, then 2000 fixed-seed samples a corner from the model's sigma | Error model |
| `make seven-clusters` | the seven_clusters fault in a copy of the project, model and tc benches at tt | Error model |

Each record (in doc/) gives the command, the run it comes from and what was missed.

## Set-up and use

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, a Python with the klayout
module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, and `signoff`, the
sign-off command installed on this machine. `signoff` judges every row of the specification, and
only its last line SIGNOFF PASS means signed off. The tests need pytest, and the datasheet curves
(`make plots`) and the yield histogram (`make yield`) need matplotlib:

    python3 -m pip install ".[test,plots]"

    make         # netlists from xschem, the sequencer library, the two layouts and the extracted core
    make sim     # whole-circuit wake-up at typical: VREF, its settling time and READY's time
    make test    # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make layout-png   # the layout pictures in doc/
    make yield   # the model bench at three corners and 2000 model samples a corner (Error model, in doc/)
    bash benches/rtl/run.sh      # the sequencer bench and reset test in Icarus
    bash flow/eg_seq.sh --png doc/eg_seq_routed.png   # eg_seq through the stock OpenROAD flow

`bash .ci/run` installs the packages that the checks use and runs `make test`.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending` with their
reasons. The design review of the plan, of the first cut and of later changes is in Design review,
and the failures met during design are in Design notes (both in doc/).
