# Embergap

Embergap is a sub-1 V current-mode bandgap reference macro for IHP SG13G2. It gives 0.50 V from
the 1.2 V core supply into a 2 pF high-impedance input, powers down between radio packets, and
raises READY once VREF has settled, within 15 us of PD falling. It has no trim.

The core follows the current-feedback scheme of A Low Voltage CMOS Bandgap Reference (Zhu Lei et
al., Research and Progress of Solid State Electronics, 2005, section 3). Two npn13G2 clusters in
an 8:1 emitter ratio put ΔVBE across R1, two matched R3 legs add a VBE current, and three matched
PMOS sources copy the sum into R4, which sets VREF. A single-stage amplifier holds X1 and X2
equal and drives the PMOS gates.

```
                 VDD
        +---------+---------+--------------+
        |         |         |              |
       M1        M2        M3         eg_supervisor --- GOOD --+
        |         |         |          (VDD divider        |
  X1 ---+   X2 ---+  VREF --+--- VREF    against a VREF    v
  |     |   |     |         |            copy)        +---------+
 Q1    R3A  R1   R3B        R4                        | eg_seq  |  d_cosim
 x36    |   |     |         |     eg_startup          | (READY, |<-- CLK
  |     |  Q2     |         |     (senses Q1 current, | release)|<-- PD
 VSS   VSS x288  VSS       VSS     kicks GATE)        +---------+
                                                         |   |
  eg_amp: X2 (+), X1 (-) ---> GATE (M1, M2, M3)    READY <-+   +-> VREF clamp
```

| cell | view | ports |
|---|---|---|
| eg_core | xschem | VDD VSS GATE X1 X2 VREF EN ENB CLAMP |
| eg_amp | xschem | VDD VSS INP INN OUT BIAS EN ENB |
| eg_startup | xschem | VDD VSS SENSE KICK ALIVE EN ENB |
| eg_supervisor | xschem | VDD VSS GATE ALIVE GOOD EN ENB |
| eg_analog | SPICE | VDD VSS PD RELEASE VREF GOOD |
| embergap | SPICE | VDD VSS PD CLK VREF READY |
| eg_seq | SystemVerilog | clk pd good vref_release ready |

The leaf schematics are placed by `xschem/place.py` from the device lists beside them
(`xschem/CELL.txt`, one device a line with the reason for its size), and the Makefile exports them
to SPICE. `spice/embergap.spice` holds the two levels above them, and the sequencer runs inside
ngspice through d_cosim with Verilator.

## Results

Every figure below is from the schematics (the leaf cells' exported netlists with estimated wire
loads, and the kit's cells at transistor level), none yet from a model or an extracted layout. They
come from the whole `signoff run signoff/embergap.toml` that `bash .ci/run` made on a clean clone
of commit 21e3db8, at the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives and
bipolars) and fast_hot (ff, 1.32 V, 85 C, bcs), with vref_sigma from 50 fixed mismatch seeds at
tt. The swapped-input fault was caught by the startup row in the same run.

| row | what | limit | worst | at | over the corners | status |
|---|---|---|---|---|---|---|
| vref | VREF, enabled | 0.485 to 0.515 V | 0.49722 V | fast_hot | 0.49722 to 0.50237 V | met |
| tc | box temperature coefficient | at most 60 ppm/C | 14.4 ppm/C | fast_hot | 3.0 to 14.4 ppm/C | met |
| vref_sigma | untrimmed VREF sigma, 50 seeds | at most 4 mV | 3.05 mV | tt |  | met |
| psrr_dc | DC supply rejection | at least 45 dB | 47.9 dB | slow_cold | 47.9 to 94.2 dB | met |
| wake_settle | VREF within 1 mV after PD falls | at most 15 us | 4.67 us | slow_cold | 3.36 to 4.67 us | met |
| wake_ready | READY after PD falls | at most 15 us | 11.76 us | slow_cold | 11.14 to 11.76 us | met |
| ready_after_settle | READY less settling, wake | at least 0 us | 6.91 us | tt | 6.91 to 7.77 us | met |
| ready_after_settle_ramp | READY less settling, 100 us ramp | at least 0 us | 8.44 us | slow_cold | 8.44 to 8.50 us | met |
| idd_on | enabled supply current | at most 25 uA | 18.73 uA | tt |  | met |
| idd_pd | power-down current, clock stopped | at most 100 nA | 96.1 nA | fast_hot |  | met |
| function_tt | VREF after the whole-circuit wake-up | 0.485 to 0.515 V | 0.49972 V | tt |  | met |
| function | the same at every corner | 0.485 to 0.515 V | 0.49722 V | fast_hot | 0.49722 to 0.50237 V | met |
| loop_phase_margin | core loop phase margin | at least 45 deg | 57.6 deg | slow_cold | 57.6 to 67.4 deg | met |
| startup | VREF after the 100 us ramp | 0.485 to 0.515 V | 0.49722 V | fast_hot | 0.49722 to 0.50237 V | met |
| psrr_1mhz | rejection at 1 MHz (stretch) | at least 25 dB | 23.0 dB | slow_cold | 23.0 to 27.3 dB | missed, listed |
| noise | noise 10 Hz to 100 kHz (stretch) | at most 60 uVrms | 125.7 uVrms | fast_hot | 115.9 to 125.7 uVrms | missed, listed |
| model_agreement | model against transistors | at most 1.5 mV |  |  |  | not built, listed |
| logic_bench, logic_reset | sequencer bench and reset test | 0 failures |  |  |  | not built, listed |
| flow_route, flow_setup, flow_hold | sequencer flow | 0 violations, slack at least 0 |  |  |  | not built, listed |
| ready_after_settle_slow_ramp | VREF error when GOOD rises, slow ramp (own row) | at most 1 mV | 0.429 mV | slow_cold | 0.003 to 0.429 mV | met |
| ready_after_settle_fast_ramp | READY less settling, 1 us ramp (own row) | at least 0 us | 7.45 us | slow_cold | 7.45 to 7.89 us | met |
| offset_gain | input error gain to VREF (own row) | at most 5.3 | 4.98 | slow_cold | 4.96 to 4.98 | met |
| startup_trip_margin | start-up decision below X1 (own row) | at least 26 mV | 43.1 mV | slow_cold | 43.1 to 48.2 mV | met |

![VREF and READY after PD falls at 2 us](doc/wake.png)

![VREF over temperature](doc/tc.png)

The curves are drawn by `make plots` (doc/plots.py, which needs matplotlib) from the same run.

## Set-up and use

The project needs ngspice 45 with XSPICE and vlnggen, xschem, Verilator, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3.11 with pytest, and `signoff`, the sign-off command installed on this
machine. `signoff` judges every row of the specification; only its last line SIGNOFF PASS means
signed off.

    make sim     # whole-circuit wake-up at typical: VREF, its settling time and READY's time
    make test    # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending

`bash .ci/run` installs the packages that the checks use and runs `make test`.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending` with their
reasons. The design review of the plan and its coverage is in `doc/design_review.rst`, and the
failures met during design are in `doc/design_notes.rst`.
