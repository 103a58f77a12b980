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

The figures below come from the `bash .ci/run` of commit 3864688 on a clean clone with an empty
HOME and ../shared beside it, which ended green in 9 min 59 s on 8 cores, with eg_core and eg_amp
SIGNOFF PASS and embergap SIGNOFF OPEN on its pending list. Its `signoff run` of each
configuration judged the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives and
bipolars) and fast_hot (ff, 1.32 V, 85 C, bcs), with vref_sigma from 50 fixed mismatch seeds at tt.
In every row of the macro, eg_core and eg_amp are their extracted layouts ("extracted" below), and
eg_startup, eg_supervisor, eg_filter and the kit's logic cells are their schematic netlists with
estimated wire loads. signoff's table labels the macro's rows "on the schematic", but the
netlists in its run folders hold the extracted eg_core and eg_amp. The rows after READY (noise,
rejection, DC) are judged with the filter's bypass open. The four planted faults (swapped_inputs
on the loop bench's DC phase, early_ready, seven_clusters, and open_bypass on psrr_1mhz_aim) were
caught.

| row | what | limit | worst | at | over the corners | netlists | status |
|---|---|---|---|---|---|---|---|
| vref | VREF, enabled | 0.485 to 0.515 V | 0.49758 V | fast_hot | 0.49758 to 0.50202 V (tt 0.50049 V) | extracted | met |
| tc | box temperature coefficient | at most 60 ppm/C | 23.8 ppm/C | fast_hot | 12.2 to 23.8 ppm/C | extracted | met |
| vref_sigma | untrimmed VREF sigma, 50 seeds | at most 4 mV | 3.16 mV | tt |  | extracted | met |
| psrr_dc | DC supply rejection | at least 45 dB | 71.4 dB | tt | 71.4 to 79.3 dB | extracted | met |
| wake_settle | VREF within 1 mV of its final value after PD falls | at most 15 us | 8.42 us | slow_cold | 6.04 to 8.42 us (tt 6.72 us) | extracted | met |
| wake_ready | READY after PD falls | at most 15 us | 11.89 us | slow_cold | 11.20 to 11.89 us (tt 11.33 us) | extracted | met |
| ready_after_settle | READY less settling, wake | at least 0 us | 3.47 us | slow_cold | 3.47 to 5.16 us | extracted | met |
| ready_after_settle_ramp | READY less settling, 50 us ramp | at least 0 us | 3.97 us | slow_cold | 3.97 to 5.38 us | extracted | met |
| idd_on | enabled supply current | at most 25 uA | 21.12 uA | tt |  | extracted | met |
| idd_pd | analog power-down current, clock stopped (the sequencer's leakage is not simulated) | at most 100 nA | 83.3 nA | fast_hot |  | extracted | met |
| function_tt | VREF at the end of the whole-circuit wake | 0.485 to 0.515 V | 0.50045 V | tt |  | extracted | met |
| function | the same at every corner | 0.485 to 0.515 V | 0.49759 V | fast_hot | 0.49759 to 0.50202 V | extracted | met |
| loop_phase_margin | core loop phase margin | at least 45 deg | 56.2 deg | slow_cold | 56.2 to 67.3 deg | extracted | met |
| startup | VREF after the 50 us ramp | 0.485 to 0.515 V | 0.49838 V | fast_hot | 0.49838 to 0.50204 V | extracted | met |
| model_agreement | model against transistors | at most 1.5 mV | 0.215 mV | fast_hot | 0.085 to 0.215 mV | extracted | met |
| logic_bench, logic_reset, logic_bench_routed | sequencer bench, reset test, routed netlist | 0 failures | 0, 0, 0 | tt |  | logic | met |
| flow_route, flow_setup, flow_hold | sequencer flow (stock OpenROAD) | 0 violations, slack at least 0 | 0, 4.40 ns, 0.099 ns | tt |  | flow | met |
| psrr_1mhz | rejection at 1 MHz, bypass open (stretch) | at least 25 dB | 54.3 dB | fast_hot | 54.3 to 64.3 dB | extracted | met; the plan's 35 dB aim met |
| noise | noise 10 Hz to 100 kHz, .noise estimate, bypass open (stretch) | at most 60 uVrms | 47.5 uVrms | fast_hot | 39.7 to 47.5 uVrms | extracted | met; the plan's 40 uVrms aim met only at slow_cold |
| noise_after_ready | the stretch row noise held binding (own row) | at most 60 uVrms | 47.5 uVrms | fast_hot | 39.7 to 47.5 uVrms | extracted | met |
| psrr_1mhz_aim | rejection at 1 MHz, the plan's aim (own row) | at least 35 dB | 54.3 dB | fast_hot | 54.3 to 64.3 dB | extracted | met |
| bypass_step | VREF's step when the bypass opens (own row) | within 0.2 mV | 0.055 mV | slow_cold | -0.019 to 0.055 mV | extracted | met |
| bypass_dc_difference | VREF with the bypass open less closed, DC (own row) | within 0.2 mV | -0.065 mV | fast_hot | -0.065 to -0.001 mV | extracted | met |
| loop_dc_phase | the loop's phase at DC (own row) | within 90 deg of 0 | -0.016 deg | fast_hot | -0.011 to -0.016 deg | extracted | met |
| ready_after_settle_slow_ramp | VREF error when GOOD rises, DC ramp (own row) | at most 1 mV | 0.057 mV | fast_hot | 0.021 to 0.057 mV | extracted | met |
| psrr_dc_aim | DC rejection, the plan's aim (own row) | at least 55 dB | 71.4 dB | tt | 71.4 to 79.3 dB | extracted | met |
| tc_aim | box TC, the plan's aim (own row) | at most 10 ppm/C | 23.8 ppm/C | fast_hot | 12.2 to 23.8 ppm/C | extracted | missed, listed |
| ready_after_settle_fast_ramp | READY less settling, 1 us ramp (own row) | at least 0 us | 3.47 us | slow_cold | 3.47 to 5.15 us | extracted | met |
| offset_gain | input error gain to VREF (own row) | at most 5.3 | 4.98 | slow_cold | 4.94 to 4.98 | extracted | met |
| startup_trip_margin | start-up decision below X1 (own row) | at least 26 mV | 48.1 mV | slow_cold | 48.1 to 74.2 mV | extracted | met |
| ready_after_settle_toggle | READY less settling, PD pulsed (own row) | at least 0 us | 3.66 us | slow_cold | 3.66 to 5.16 us | extracted | met |
| ready_fall_on_pd | READY's fall after PD rises (own row) | at most 20 ns | 3.41 ns | slow_cold | 2.79 to 3.41 ns | extracted | met |
| good_after_settle_ramp | VREF error while GOOD is high, 1 ms ramp (own row) | at most 1 mV | 0.085 mV | tt | 0.032 to 0.085 mV | extracted | met |
| good_after_settle_fall | VREF error while GOOD is high, 1 ms fall (own row) | at most 1 mV | 0.111 mV | fast_hot | 0.037 to 0.111 mV | extracted | met |
| lowsupply_good_low | GOOD high on plateaus 0.4 to 0.95 V (own row) | 0 ns | 0 ns | every corner |  | extracted | met |
| good_rise_window_low, good_rise_window_high | GOOD's rising threshold (own rows) | 0.976 to 1.054 V | 1.0465 V | slow_cold | 1.0215 to 1.0465 V | extracted | met |
| good_fall_min | GOOD's falling threshold (own row) | at least 0.95 V | 1.0095 V | fast_hot | 1.0095 to 1.0295 V | extracted | met |
| good_window_vref | VREF error while GOOD is high, DC sweep down (own row) | at most 1 mV | 0.048 mV | tt | 0.023 to 0.048 mV | extracted | met |
| model_noise | model's rms noise, with the filter, against the transistors' (own row) | within 10% | 0.55% | fast_hot | 0.33 to 0.55% | extracted | met |
| model_stepping | stepping lines in the model bench's logs (own row) | 0 | 0 | every corner |  | extracted | met |

Before READY, with the bypass closed, the noise bench reads 117.7 uVrms at tt; after it 43.3
uVrms. At 10 kHz the density is 385.9 nV/rtHz at VRAW and 81.0 nV/rtHz at VREF at tt, where R_F's
own noise (68.7 nV/rtHz) is the largest part. The supply bench reads the output resistance after
READY and the load leakage that moves VREF by 0.2 mV (datasheet, Load). The drawn cells' own
configurations ended SIGNOFF PASS in the same run. GOOD's thresholds over 200 fixed mismatch seeds,
the wake on 60 seeds with the filter, the crossings, the power cycle and the clocked sag are
recorded in Mismatch and Crossings, with the commands that made them.

### Run times

Budgets of time are counted in reference wakes: one run of the 20 us wake at tt of commit 20792e4
(`signoff sim signoff/embergap.toml wake --corner tt --samples 0`) alone on the same machine. On
the machine of the last CI run it took 2 min 37 s of wall time and 157.8 s of CPU time (157.2 s
user, 0.6 s sys), 0.46 times as long as on the machine of the run before (5 min 40 s). The whole
`bash .ci/run` of commit 3864688 took 9 min 59 s of wall time, 3.8 reference wakes, and 64 min 36 s
of CPU time (63 min 56 s user, 40 s sys), 24.6 reference wakes, against budgets of 5 and 32. A
power-down run of the datasheet (one ngspice thread) shared the machine for its first 5 minutes.
The clocked decks run under Gear (Design notes, The wake under the trapezoidal rule), which made
them about 1.3 to 1.5 times longer than under the trapezoidal rule.

The table gives the time of each bench run in the run of 3864688, in minutes, from its deck or
command file to its last log, with the three configurations sharing the 8 cores (`python3
sweeps/bench_times.py` on the run's build/signoff folders). Fault reruns are named after their
fault. Every bench's longest run is under half of its time limit (signoff's 30 minutes, 6 for the
model bench).

| bench | tt | slow_cold | fast_hot | total |
|---|---|---|---|---|
| startup (65 us, clock running) | 5.8 | 5.3 | 5.9 | 17.0 |
| noise (after and before READY) | 3.6 | 2.8 | 2.9 | 9.2 |
| wake (20 us, clock running, and the final operating point) | 2.3 | 2.3 | 2.4 | 7.1 |
| fastramp (20 us, clock running) | 1.7 | 1.7 | 1.8 | 5.2 |
| toggle (17 us, clock running) | 1.7 | 1.6 | 1.7 | 5.0 |
| dc (with 50 mismatch samples at tt) | 3.6 | 0.1 | 0.2 | 3.9 |
| fall (1.2 ms, no clock) | 1.1 | 1.3 | 1.2 | 3.6 |
| ramp (1 ms, no clock) | 1.2 | 1.2 | 1.2 | 3.6 |
| model (command, block benches) | 1.0 | 1.0 | 0.9 | 2.9 |
| lowsupply (76 us, no clock) | 0.8 | 0.7 | 0.8 | 2.3 |
| loop | 0.9 | 0.4 | 0.7 | 2.1 |
| flow (stock OpenROAD) | 1.4 |  |  | 1.4 |
| tc, window, pd, supply, trip, slowramp, offset, rtl | 0.6 or less in all | | | 3.6 |
| swapped_inputs: loop, open_bypass: supply, seven_clusters: tc, early_ready: rtl | 0.4 or less in all | | | 1.7 |

The runs add up to 68.6 minutes (embergap's configuration; eg_core's and eg_amp's are short).

## Sweeps outside CI

| command | what | record |
|---|---|---|
| `make crossings` | each leaf's shortest bench, supply and tc, the wake and start-up, the 1 ms ramp and fall, the low-supply plateaus, GOOD's window and a power cycle at the corners that CI does not run | Crossings |
| `make supervisor-grid` | GOOD's window at -40, 0, 27 and 85 C and the low-supply plateaus at -40, 27 and 85 C, at every MOS corner crossed with every resistor and bipolar corner | Crossings |
| `make sag` | a sag to 0.75 V for 40 us with the clock running, at slow_cold | Crossings |
| `make supervisor-mismatch` | GOOD's rising and falling thresholds on 200 fixed seeds at tt, slow_cold and fast_mos_slow_passives_cold | Mismatch |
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
