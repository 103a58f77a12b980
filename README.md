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

RESULTS_TABLE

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
