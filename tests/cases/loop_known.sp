* Loop probe on a loop of known gain: 100 with poles at 1 kHz and 100 kHz, 100k into 10k at the break
* Expected: DC loop gain 20 log10(100 * 100 / 110) = 39.17 dB, unity near 73.3 kHz, phase margin 54.5 degrees.

* forward path from GATE to AOUT
RIN GATE 0 100k
G1 N1 0 GATE 0 1m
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
