Design notes
============

Failures met while building the first cut, each with its cause and the fix. The figures here come
from the one-bench runs made while sizing each block (ngspice on the block decks, or
``signoff sim signoff/embergap.toml BENCH`` at the corner named, tt where none is named), before
the sign-off run that the README quotes.

m= dropped on a subcircuit
--------------------------
A first cluster sweep gave ΔVBE of exactly zero, because ``m=8`` on a wrapper subcircuit of our
own was silently ignored by ngspice. Every cluster is now a bus of separate instances (Q1[35:0],
Q2[287:0]), which also gives each unit its own mismatch draw.

Temperature slope of the first ratio
------------------------------------
With 98 units in each R3 leg against 12 in R1, VREF fell by 2.9 mV over -40 to 85 C at tt
(45 ppm/C), so the CTAT share was too large. The cluster slopes call for R3/R1 near 8.3, and
101 units (8.42) gave 6.6 ppm/C at tt and at most 14.4 ppm/C over the three corners.

DC sweep at slow_cold without start-up
--------------------------------------
Before the start-up circuit existed, a .dc temperature sweep at slow_cold settled at the zero
state (VREF near 1 mV). The current-sensing start-up removes it, and every DC bench now fails
when the drop across R1 is under 30 mV or VREF leaves 0.4 to 0.6 V.

GATE headroom at slow_cold
--------------------------
With M1 to M3 at 40/10 um, GATE sat at 0.530 V at slow_cold, which leaves the output-side input
device 0.11 V across it. Doubling the sources to 80/10 um (eight 10 um fingers) raised GATE to
0.576 V. The amplifier loads and bias leg were moved to two fingers each, so the current density
stays equal to M1's.

ALIVE high at the moment PD falls
---------------------------------
The start-up node SN was first held low in power-down, so ALIVE (NOR of SN and ENB) went high as
soon as ENB fell, before the core ran, and GOOD followed at once. SN is now held high in
power-down by a small PMOS on EN, so ALIVE starts low.

ENB coupled into the start-up node
----------------------------------
With its gate on ENB, the 0.3/160 um pull-up coupled ENB's falling edge into SN through its large
gate, which pulled SN low and raised ALIVE for a moment. The pull-up gate is now tied to VSS. It
carries no current in power-down, because SN is held at VDD then.

Slow injection
--------------
A 0.3/2 um injection device took GOOD 3.5 us after PD at slow_cold, which left little of the
15 us for the count. At 1/1 um GOOD rises 1.0 to 1.6 us after PD falls.

Per-device noise
----------------
The per-device integrated totals that ngspice prints in the noise2 plot did not add up to the
output total for the kit's OSDI devices (M2 alone read 15 mV against 122 uV in all), so the noise
bench splits the density at one frequency (10 kHz) instead, where the parts add up to the total.

Transient run time
------------------
The whole-macro wake-up took 5 min 21 s for 20 us with a 2 ns step limit and reltol = 1e-4. A
10 ns limit and the default reltol with gear gave the same VREF and supply current within 0.1%
in 3 min. KLU was no faster.

A post failure hid the swapped-input fault
------------------------------------------
With X1 and X2 exchanged at the amplifier, VREF ended near 1.0 V at every corner, but READY never
rose, and the startup post then exited with an error. That voided the whole run, VREF included,
so the startup row read as not measured rather than failed, and the planted fault was not counted
as caught. The timing posts now print nan for a figure that the record cannot answer (a READY that
never rises, a VREF that never settles) with the reason on stderr. The row of that figure stays
unmeasured and fails, and the deck's own figures are still judged.
