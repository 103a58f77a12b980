* Loop probe on the known loop with its forward path inverted, so the feedback is positive
* Expected: the same 39.17 dB, a DC phase of 179.94 degrees and a phase margin that reads 234.5 degrees.

* forward path from GATE to AOUT, G1 turned round
RIN GATE 0 100k
G1 0 N1 GATE 0 1m
R1 N1 0 100k
C1 N1 0 1.5915n
G2 0 N2 N1 0 1m
R2 N2 0 1k
C2 N2 0 1.5915n
E3 N3 0 N2 0 1
ROUT N3 AOUT 10k

* probe
VINJ GATE AOUT DC 0 AC 1
IINJ 0 GATE DC 0 AC 0

.include ../../benches/loop_probe.inc
.end
