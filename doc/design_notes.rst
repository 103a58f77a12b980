Design notes
============

Failures met while building the first cut, and later while repairing it and drawing the core,
each with its cause and the fix. The figures here come from the one-bench runs made while sizing
each block (ngspice on the block decks, or ``signoff sim signoff/embergap.toml BENCH`` at the
corner named, tt where none is named), before the sign-off run that the README quotes.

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

Power-down current of the first cut
-----------------------------------
The first cut drew 96.1 nA at fast_hot with PD high, against 100 nA. The pd bench now splits it by
block, and the split showed two analog paths that a thin-oxide device left open. A sg13_lv_nmos
passes 2 to 13 nA per um of width at ff and 85 C with its gate at its source, so the input pair
leaked about 19 nA into the amplifier's tail through MT, which sat at VGS = 0. The comparator of
the supervisor leaked about 11 nA the same way, through its pair into MTS. The amplifier's tail now
has a switch MST on EN stacked above MT, and the supervisor's divider and comparator loads hang
from VDD through one thick-oxide switch MSW on ENB, with CO held low by MCO in power-down. The
cut-off devices MOFF and MSO moved to thick oxide, whose gates do not tunnel. The pd bench read
69.5 nA at fast_hot in the one-bench run of this change (`signoff sim signoff/embergap.toml pd
--corner fast_hot`, schematics), with the kit's logic cells now the largest part.

Two tries failed on the way. A thick-oxide tail switch starved the amplifier below 0.9 V in the
cold (it passed 1.1 uA with 0.23 V across it at 0.82 V and slow_cold), which dropped VREF to
0.30 V there and let GOOD rise at 0.82 V on the slowramp bench. MST is thin oxide for that
reason; stacked on MT it still cuts the tail leakage tenfold. The first supervisor fix switched
only the comparator's tail, which left CO floating near 1.26 V, and U1 then drew 16 nA of
crowbar current. Cutting the loads at the supply and holding CO low removed both.

Operating point from zero
-------------------------
A 200-sample dc run at tt on seeds from 1000 found no operating point for one sample (10000151):
the first Newton step hit a singular matrix at an inner node of an rppd unit, then gmin and
source stepping failed, and 199 of the 200 needed gmin stepping. The cause is the start from zero
volts, far from any of the core's states, with several hundred resistor models whose inner nodes
are nearly singular there. Every DC bench now sets a .nodeset at the working point (GATE at
VDD - 0.5 V, X1 and X2 at 0.6 V, VREF at 0.5 V). The same 200 samples then all converged, 95 with
gmin stepping, and the state check still rejects any sample that lands off the working point.

PD pulsed during a wake
-----------------------
The first cut was reported to stop with 'timestep too small' in the start-up's npn13G2 at
slow_cold when PD was raised for 100 ns during a wake. This was not reproduced on the present
netlists or on the first cut's, with PD pulses at 1.1, 1.2, 1.3, 1.5, 1.8, 2.5, 3.0 and 4.0 us
after a fall at 1 us, and at 6, 9, 12, 13.5 and 14.5 us (ngspice by hand on copies of the toggle
bench's slow_cold deck). The toggle bench now covers the case at every corner in CI.

A failed measure voided the planted fault
-----------------------------------------
With the inputs swapped the wake bench's VREF ended at 1.02, 0.95 and 1.11 V at tt, slow_cold and
fast_hot, but READY never rose, and the deck's check of READY's time used a measure that had
failed. That voided every run, so the function row read as not measured, which is no catch. The
check is gone: d_cosim draws no current, so the supply-current window needs no wait for READY.

Self-heating of the extracted bipolars
--------------------------------------
Magic writes each npn13G2 with its emitter size alone, so the extracted core came back with the
kit's selft=1 on all 400 units, the 76 zero-current dummies among them. The dc bench on it ran
into the 30-minute limit (a NaN in the temperature limiting function, then failed gmin and source
stepping). With selft=0 on the dummies alone it converged in 58 s and with it on every unit in
68 s, both at VREF = 0.4997 V, as on the schematic. The Makefile now makes build/pex/eg_core.spice
from signoff's own extraction with selft=0 on every unit and checks that none is missed, and the
configurations sign off on it (`extracted`).

Solver for the extracted core
-----------------------------
The operating point of the extracted core took 8.5 minutes with ngspice's Sparse solver on a busy
machine and 14 s with KLU on the same deck. Every configuration now asks for KLU, and the noise
bench goes back to Sparse because KLU breaks .noise.

Start-up at power-up, after the kick, and at 1.32 V in the cold
--------------------------------------------------------------
The crossings run put the start-up's decision 21.1 mV below X1 at slow and cold with 1.32 V,
against the 26 mV of startup_trip_margin, because the thick-oxide pull-up MPS gives more current
at the higher supply. Three tries failed before the fix.

Doubling MPS's length to 0.3/320 um halved its current and gave 36.1 mV, but SN then charged so
slowly at power-up that the kick came 5.5 us after the 1 us ramp at slow_cold, and the fastramp
bench's transient stopped there with 'timestep too small' in an npn13G2 of Q1. A probe of that run
showed why SN is slow: MPS's long channel (48 um2) draws its inversion charge partly from SN as the
supply rises, which pulled SN to -0.6 V (clamped by QS's collector-substrate junction) at the end
of the ramp, and ALIVE read high with the core off until MPS had charged it back.

A cap_cmim of 74 fF from VDD to SN fixed the power-up, and two sense units in place of one fixed
the trip margin, but the wake at slow and cold with 1.32 V then took 17.5 us to READY: SN's extra
capacitance held the kick on longer, X1 overshot to 0.76 V, the loop swung GATE above its working
value, and the core fell back to its zero state for 5 us until MPS had re-armed SN. Scaling MPS
and the sense units up five and ten times with a larger capacitor did the same (16.7 us).

The fix shortens MPS to 0.3/40 um, so it gives about 37 nA at tt for a quarter of the gate area,
and uses ten Q1 units in the sense, so the decision stays near a tenth of their current. SN then
carries only a 37 fF capacitor to VDD and re-arms within a few microseconds. In the crossings run
of this revision the margin is 36.2 to 107.5 mV, the wake reaches READY within 13.3 us at every
crossing, and after the 1 us ramp at slow_cold ALIVE rises with the core running (1.4 us) and GOOD
at 2.5 us (a probe run of the fastramp deck).

GOOD at low supply on a slow ramp
---------------------------------
The DC slowramp bench starts at 0.8 V. A transient ramp from zero over 1 ms (ramp bench) showed
GOOD high on the first cut's start-up at tt from 0.600 to 0.617 V with the core off and from 0.636
to 0.671 V with VREF at 0.27 to 0.32 V, and at slow_cold from 0.761 to 0.771 V with the core off.
On a slow ramp the sequencer can count through such a pulse. Below about 0.77 V the start-up's
pull-up is nearly off, so ALIVE reads high with the core off, and in dropout the supervisor's copy
of VREF falls faster than its supply tap, so the comparator reports a good supply.

A second sense was tried, which held ALIVE low unless Q1 carried about half its working current
(four Q1 units against a PMOS copy of a fifth of an M1 finger, filtered by 150 to 600 fF). It
cleaned the ramps at tt, slow_cold and fast_hot, but the design review of the change showed that
its threshold rises to 88% of the working current at fast and cold with the copy's narrow-width
gain, so a part with a weak sense would lose READY, that deep dropout at slow and hot still
passed, and the filter had to hold ALIVE through the core's undershoot after the kick, which made
the wake at slow and cold take 14.4 us. It was removed. With the start-up above, GOOD first rises
with VREF settled at fast_hot (0.04 mV of error) and at the two fast-MOS crossings at 85 C. It
still rises early at tt (0.602 V) and slow_cold (0.731 V) in the sign-off run of commit 5f64e96,
and at slow and cold with 1.32 V (0.736 V), at fast and cold with 1.08 V (0.571 V) and at slow and
hot (0.540 V) in the crossings run. At fast and cold with 1.32 V it rises at 1.014 V with VREF
1.46 mV from its final value, which is the core's supply rejection. This stays in the pending list
as good_after_settle_ramp.

Schematics drawn by hand
------------------------
The four leaf schematics were written by a generator, with every pin joined by a label and no wire.
They are now drawn in xschem with wires, and the generator and its device lists are gone. The
circuit changes of the power-down repair, the input pair's four fingers and the wire loads were
made in the device lists first and exported once, and those netlists served as the reference. The
start-up's later changes were drawn in its sheet directly. Each drawn sheet was exported with the
Makefile's xschem command, and its device lines (every line that is no comment or directive),
sorted, were compared with the reference's. They were identical for all four cells, the .subckt
lines too, and every npn13G2 line carries selft=0 (324 in eg_core, one in eg_startup at that time;
its ten sense units of the later change carry it too). The kit's npn13G2 symbol does not pass
selft, so each instance carries its own format attribute with selft=0. Note that xschem's vdd and
gnd symbols are global by default and would add .GLOBAL lines to a leaf, so every supply symbol
carries global=false.

Wire loads on the cells that stay schematics
--------------------------------------------
eg_startup and eg_supervisor carry a cap_cpara on every net they drive, at 0.17 fF/um, the Metal2
capacitance per unit length in the kit's OpenROAD RC settings, over lengths from a floorplan sketch
of each cell (10 to 40 um). SN, the start-up's sense node, gets 7 fF for 40 um. The drawn cells,
eg_core and eg_amp, lost their estimates and are simulated extracted.

Input pair in four fingers
--------------------------
The cross-quad of MN1 and MN2 cannot be exactly common-centroid with five fingers a side in one or
two rows, so each side is now four fingers of 12.5 um (W = 50 um, L = 10 um as before) in the
schematic and the layout alike.

CPU time of the clocked transients
----------------------------------
In the first whole run with the core and the amplifier extracted, on a busy machine, the 20 us
fastramp deck took 14 to 15 minutes a corner, the wake deck 18 to 24, and the 115 us startup deck
ran into signoff's 30-minute limit. One Newton iteration of the extracted macro costs 10 to 14 ms,
nearly all of it device evaluation: about 14 us for each rppd unit, 9 us for each npn13G2 unit and
17 us for each PSP MOS (single-device decks of 300 instances, 5000 fixed steps). The running clock
sets the number of iterations. The first 3 us of the fastramp deck took 14196 iterations and 3199
timepoints with the clock running, 2330 and 527 with it held low, and 12757 with the sequencer's
clock input tied off but the CLK buffer still switching, so the buffer's 2 ns edges cost nearly all
of it. Slower or smooth clock edges (5 ns, or a tanh of a sine) left the count unchanged (14950 and
15178 iterations).

Three changes bring the clocked runs down. The trapezoidal rule took 10236 iterations on the same 3
us against Gear's 14196, and it carried the tt power cycle through where Gear had stopped (see the
crossings record), so the configurations with clocked transients (embergap, crossings and seeds)
now ask for method=trap. The 100 dummy devices of the extracted core (76 npn13G2, 18 rppd and 6
PMOS units, each with all its terminals on one net) are dropped from the netlist that is simulated.
The startup deck ramps the supply over 50 us instead of 100 us and ends at 65 us. On a 50 us ramp
the sequencer sees clock edges from about 25 us, where the bridge's threshold of half the supply is
reached, and GOOD rises near 42 us, so a sequencer that counted without waiting for GOOD would
still raise READY before VREF settles, which is what the slow ramp is there to show. Slower ramps
are covered by the DC slowramp bench and the 1 ms ramp bench. A hand run of the one-bench tt
startup deck with a sequencer whose reset is PD alone raised READY 16.8 us before VREF settled
(design review, C3).

KLU on the core with its sources off
------------------------------------
The model bench drives eg_core alone with its PMOS sources off and current sources on X1, X2 and
VREF. With KLU, the extracted core's temperature sweep failed gmin and source stepping at one
point, fell back to a transient operating point, and from there on read V(X2) up to 1.6 mV away
from the Sparse solution of the same deck (tt, 4 uA into each node, 20 C). The schematic core
with KLU agreed with Sparse to a few microvolts. The closed-loop dc bench gave the same VREF with
KLU and Sparse (0.496661 V at fast_hot, extracted), so the rows of the macro are not affected. The
model's decks ask for Sparse and a relative tolerance of 1e-6, and each has a .nodeset.

R3 legs below ground
--------------------
The first cluster sweep took R3A and R3B from negative currents, with Q1 and Q2 reverse-biased.
Hot, the collector-substrate diodes of the 288 Q2 units then conduct, and R3B read 242 kohm at
85 C against 251 kohm for R3A, which threw the model's VREF 2.9 mV high there. The legs are now
forced near 0.1 V, where the clusters carry no current, and at two currents, so that the off
sources' leakage (about 1 nA at 85 C) drops out of the slope.

The start-up's sense on X1
--------------------------
With the clusters, resistors and sources alone, the model's VREF drifted from the transistors' by
0.19 mV at -40 C to 0.99 mV at 85 C at slow_cold (1.02 mV largest, against the 1.5 mV row). The
start-up's sense unit hangs on X1 and draws 3.3 nA there at slow_cold, which Q1 no longer
carries. The sources deck now holds SENSE at X1's voltage and the model takes that current from
X1, and the largest difference at slow_cold fell to 0.055 mV.

GOOD high with the core off or in dropout
-----------------------------------------
On the 1 ms ramp from zero GOOD rose at 0.602 V at tt and 0.731 V at slow_cold, with VREF 0.26 and
0.20 V low. The new benches found the same from other sides on the old supervisor: on the 0.6 V
plateau of the lowsupply bench GOOD read high for 5.0 us with VREF at 0 V, on the 1 ms fall at tt
it came back high from 0.628 to 0.574 V, and on the window bench's sweep down at slow_cold it was
high again at 0.801 V with VREF at 0.383 V. With the clock running (sag bench at slow_cold), READY
rose 11.5 us into a sag to 0.75 V and stayed high through the return. Two of GOOD's inputs read
good when starved. ALIVE was NOR(SN, ENB) with SN lifted by a thick-oxide pull-up that carries
almost nothing below about 0.77 V, so a Q1 with no current read as alive. And once the core
dropped out, the comparator's copy of VREF (VC) fell under the divider tap, so it reported a good
supply. ALIVE is now a mirror of four Q1 units that must lift SP against a thin-oxide stack, the
comparator's output has a weak pull-down of its own, and a dropout detector (one npn13G2 unit on a
tap near the top of the divider) holds GOOD low below about 0.77 V at tt, 0.93 V at slow_cold and
0.65 V at fast_hot, above the supply at which VC falls under the tap (0.645, 0.795 and below
0.5 V in hand DC sweeps).

Thick-oxide pull-down at low supply
-----------------------------------
The first positive ALIVE pulled SP down with a 0.3/40 um thick-oxide NMOS on EN. Alone, it carried
108 nA at 1.2 V but 0.03 nA at 0.6 V at slow_cold, so at low supply it lost to any leakage into SP.
Four 0.15/40 um thin-oxide devices in series carry 8 to 30 nA at 0.4 V and about 120 nA at 1.2 V
and replace it.

Dropout detector without a bias
-------------------------------
The dropout detector's first pull-down was two 0.15/40 um devices with their gates on the divider
tap, about half of VDD. At low supply the tap is near 0.3 V, the stack carries almost nothing, and
the detector read high down to 0.63 V at tt, under the 0.64 V where the comparator already reads a
false good (hand DC sweeps). A 0.5/20 um copy of the comparator's bias now sets the detector's
current, and the stack on the tap stays for the case without bias.

READY later after the new ALIVE
-------------------------------
With the new ALIVE the wake at slow_cold gave READY 13.58 us after PD, against 11.83 us before.
Hand runs of the wake deck with the internal nodes saved showed two causes. The sense mirror's
4 um long devices loaded SD with about 140 fF, which the few tens of nA from the sense units charge
slowly, and ALIVE rose and fell once while the kick was still working, so the kick let go and came
back. The mirror's diode is now 0.5/1 um, and a second pull-down on SPB acts only while SP is low,
so ALIVE falls at about half the Q1 current at which it rose. Once the clamp releases, Q1's current
still dips while GATE settles, and the first GOOD pulse can end there, because ALIVE now follows
Q1's current where the old pull-up held SN. With both changes READY came 13.20 us after PD at
slow_cold (old core, hand-checked wake run), 1.4 us later than with the old ALIVE. The old ALIVE
reported the core alive while Q1 carried no current, which this change is there to stop.

DC rejection in the cold
------------------------
psrr_dc read 48.1 dB at slow_cold and at slow and cold with 1.32 V, and 47.9 dB at fast and cold
(schematic runs), which left VREF 1.31 and 1.44 mV from its 1.32 V value when GOOD rose at the
cold 1.32 V crossings. M3 drives VREF directly, so it sees about 0.58 V across source and drain at
slow_cold where M1 and M2 see 0.37 V, and their output conductances differ outside the loop. A
cascode on M3 alone fixes it only if M3's drain stays within about 0.06 V of the point 0.04 to
0.08 V above X1. A fixed gate voltage could not hold that over the corners (fast and cold needed
0.21 V or more, slow and hot 0.19 V or less). A gate on a tap of R3A at about 0.32 X1 met 55 dB
with only 0.5 to 1.5 dB to spare, because the cascode's VSG moves with the MOS corner and X1 does
not. The cascode's gate now comes from a source follower on X1, biased from one M1 finger on GATE,
and the cascode sits in its own n-well with its body on its source, so its VSG adds back what the
follower's VGS took and M3's drain follows X1 within about 0.03 V. psrr_dc is 62.9 to 84.5 dB at
the three corners and seven crossings.

The temperature coefficient after the cascode
---------------------------------------------
Before the cascode, M3's current fell against M1's as X1 fell with temperature, more at ss and
1.08 V than at ff and 1.32 V, and that partly cancelled the spread of the zero-slope ratio R3/R1
over the bipolar and resistor corners (8.18 to 8.36 from the tc bench). With M3's drain on X1 the
slopes at tt, slow_cold and fast_hot spread over about 0.018 mV/K, against 0.0064 mV/K before.
Every gate, tap and follower variant left 0.0155 to 0.018 mV/K. R3A and R3B at 101, 100 and 99
units were run, and an unequal pair (100 and 99) moved every slope the wrong way (31 ppm/C at
fast_hot). 99 units in each leg is the best centring, 12 to 27 ppm/C over the corners and
crossings, inside the 60 ppm/C row and above the plan's 10 ppm/C aim, which stands in the pending
list.

The start-up's sense units load X1
----------------------------------
The new ALIVE hangs four npn13G2 units on X1, whose base current comes out of the Q1 leg. That
moved the temperature slopes by +0.004 to +0.006 mV/K (about 0.7 of an R3 unit) and VREF by about
+0.4 mV at tt, so R3 was centred with the new start-up in place. Any change to what eg_startup
draws from X1 needs the centring again.

The model's cluster deck after the cascode
------------------------------------------
After the cascode went in, the model bench stopped with a resistor of eg_core reading
-1.22e7 ohm at -40 C. The cluster deck runs the core with every source off and currents forced
into X1, X2 and VREF, so the cascode's gate, M3's drain and the follower's bias node were held by
leakage alone, and the operating point landed in a wrong state (X2 at 0.41 V with 8 uA forced).
The deck now holds the cascode's gate at ground, so the cascode is on and M3's drain follows VREF,
and the bench read 0.448 mV of model error at tt.

Operating points of the mismatch samples
----------------------------------------
The first 200-sample window run at tt and slow_cold found no operating point for 6 of its 400
samples, with ngspice reporting a singular matrix at the dropout detector's mirror node DD. With
no current at the zero guess, that node and the start-up's SD are held only by the gates of their
mirrors. Every DC bench now gives both nodes a start 0.4 V below VDD, and the six samples then
converged.

The dropout detector at slow MOS corners
----------------------------------------
The first run of the new benches at the crossings (commit 1046a8b) found GOOD high on the 1 ms ramp
at slow_hot from 0.581 V, with VREF 289 mV off, and at slow_mos_fast_passives from 0.804 V. The
detector's threshold followed VBE alone, which is lowest hot and with fast bipolars, while the
supply at which the core drops out moves with the MOS corner (hand DC sweeps: VC fell under the
tap below 0.595 V at slow_hot and 0.81 V at slow_mos_fast_passives). Moving the tap alone could
not cover both without lifting the threshold at slow_cold above 0.95 V. The detector's mirror is
now two 0.15/10 um devices, which need a PMOS VSG of headroom to carry the npn's current. The
hand sweeps then put the detector at 0.765 V at tt, 0.925 V at slow_cold, 0.65 V at fast_hot,
0.775 V at slow_hot and 0.85 V at slow_mos_fast_passives, 40 mV or more above the dropout at every
corner and crossing. A 0.15/20 um mirror never let SUP rise at tt and hot, so the length is kept
well short of that cliff. The same run put the start-up's decision 16.3 mV under X1 at fast_cold,
and the sense mirror went from 1:8 to 1:16 (28.3 mV there).

Gate leakage of the long stacks in power-down
---------------------------------------------
CI's first run of the new start-up read idd_pd at 234.6 nA at fast_hot, with eg_startup drawing
168 nA. An operating point with PD high showed 57 nA flowing into the gate of each 0.15/40 um
device of the second stack, whose gates sat on SPB, which is high in power-down: thin-oxide gate
current of their 6 um2 channels at 1.32 V and 85 C, not channel current (SP was at 0.4 mV). Moving
those gates to KON (enabled and not yet alive, low in power-down) fixed the current but stopped
the slow_cold wake with 'timestep too small' in a core unit 36 ns after PD fell, and again with the
series switch below removed, because four large gates now switched with the kick. The second stack
is now one 0.3/40 um thick-oxide device on SPB, 80 to 140 nA like the four thin ones, with no gate
current to speak of: idd_pd 74.4 nA, and READY 11.89 us after PD at slow_cold. A thick-oxide
switch in the mirror's output leg, tried first on the guess that the 8 um mirror device leaked,
changed nothing there and stays, because it cuts that leg in power-down.

The model's cluster grid after the recentring
---------------------------------------------
With R3 at 99 units and the cascode in, the model bench stopped at slow_cold with no root of the
branch balance between 3.5 and 8 uA, the currents that the cluster deck forces into X1 and X2. The
deck and the bench now share a grid of 3 to 9 uA, and the model's largest difference from the
transistors' VREF at slow_cold read 0.555 mV (signoff sim of the model bench at slow_cold).

Truncation tolerance with the sequencer in the deck
---------------------------------------------------
The clean CI run of commit 20792e4 used 217 CPU-minutes, half of it in the four clocked transients.
Every such run printed "Reducing trtol to 1 for xspice 'A' devices": ngspice lowers the truncation
tolerance of the whole circuit from 7 to 1 once any XSPICE device is in it, and ours are only the
sequencer's bridges and d_cosim, which have no truncation error of their own. On the first 8 us of
the tt wake deck, trtol 1 took 28824 Newton iterations and 6529 timepoints, 1182 of them rejected;
with `set xtrtol=7` in the start-up file it took 12382 iterations and 3305 timepoints, 14 rejected.
A shorter maximum step changed nothing (28901 iterations with 60 ns). The macro's configuration,
the crossings and the seeds now set xtrtol to 7. On `signoff sim signoff/embergap.toml wake startup
fastramp toggle --corner tt --samples 0` at commit 810997f against commit 20792e4, the wake's
settling moved from 4.0914 to 4.0766 us, toggle's from 1.7041 to 1.7288 us and fastramp's from
5.6425 to 5.6365 us, READY's times were unchanged to the nanosecond, READY's fall on PD went from
2.99 to 2.82 ns, and the wake's supply current, an average over a clocked 4 us window, from 20.733
to 20.593 uA. The startup deck ran in 4.1 minutes at tt on a loaded machine, and in 3.2 and 3.3
minutes at slow_cold and fast_hot (`signoff sim signoff/embergap.toml startup fastramp toggle
wake pd --corner slow_cold,fast_hot --samples 0`), where the worst figure of each clocked row lies
within 0.04 us of the one that the README recorded from the CI run of commit 117b669. One of those
runs, fastramp at fast_hot, printed d_cosim's warning that the simulator's time stood 0.26 ns
behind the sequencer's after a rejected step at 1.72 us, during the supply ramp and long before the
sequencer counts.

VREF above its centre after the recentring of R3
------------------------------------------------
R3 went to 99 units a leg for the temperature slope, which raised the CTAT current by about 2% and
left VREF at 0.50179, 0.50470 and 0.50624 V at fast_hot, tt and slow_cold, every corner and
crossing above 0.500 V. One unit of R4 is 2.1% of VREF and half a unit lands the corners' mean 1 mV
low, so R4 is now 47 units in series with 0.6 of a unit made of one segment in parallel with a
segment plus a parallel pair. Every segment stays the unit, with its heads and temperature
coefficient, so the box TC in ppm is unchanged. With eg_core extracted (`signoff sim
signoff/embergap.toml dc tc supply --corner tt,slow_cold,fast_hot --samples 0`, commit 09cde05)
VREF reads 0.500501, 0.502021 and 0.497630 V (mean 0.500051 V) and the box TC 12.0, 17.5 and 23.3
ppm/C; at the seven crossings on the schematics VREF spans 0.49759 to 0.50292 V.

The loop bench and an inverted loop
-----------------------------------
The loop bench built its own amplifier instance, so a slip in eg_analog's wiring never reached it,
and an inverted loop passed loop_phase_margin: the probe's known case with its forward path turned
round printed a DC phase of 179.94 degrees and a margin of 234.5 degrees, and the bench's only flag
was an echoed error line, which voids the run instead of failing a row. eg_analog is now eg_loop
with the amplifier's output on GATE, and the loop bench opens the same eg_loop there. The DC phase
is a judged figure (row loop_dc_phase, within 90 degrees of zero). With X1 and X2 swapped at the
amplifier, the first bench found no balance: gmin stepping slid off the inverted loop's balanced
point into a latch at tt and fast_hot (VREF 1.17 V), and the state check voided the runs. A DC
servo from X2 - X1 into GATE, on the core's own sign, with 1e12 H and 1 F to keep it out of every
frequency that the probe reads, now holds the balance, and a DC sweep of its set point puts it where
the servo carries no current (0.0005 to 0.002 nA left). The fault then reads a DC phase of 179.984
to 179.989 degrees at the three corners, and the correct loop -0.011 to -0.016 degrees with its
margin unchanged (62.86, 55.78 and 67.26 degrees at tt, slow_cold and fast_hot).

A fall that stopped in the supervisor
-------------------------------------
In ``make outliers`` on the netlists of commit 20792e4, the 1 ms fall of supervisor-mismatch sample
slow_cold 63 stopped with 'timestep too small' at the supervisor's VS node 0.454 ms into the run,
with the supply near 0.75 V, under the trapezoidal rule at the default tolerance. The other 41
transient runs of the fourteen samples went through. With reltol 1e-4 the same deck went through,
and GOOD fell at 1.0236 V with VREF within 0.099 mV while it was high. The fall bench in CI keeps
the default tolerance, because it runs no mismatch sample and went through at every corner and
crossing.

Stepping in the model's forced-current decks
--------------------------------------------
The clean CI run of commit 20792e4 stopped on the model bench's 20-minute limit at fast_hot: its
sweeps of the extracted core with the sources off went through gmin and then source stepping, 6 to
8.5 minutes a sweep. The off fingers of M1 and M2 in the extracted core kept Newton from meeting
ngspice's default current tolerance of 1 pA, with Sparse as with KLU, where the schematic's single
devices had converged. The decks now solve with KLU at reltol 1e-6 and abstol 10 pA, the follower's
nodes are pinned while the sources are off, the sweeps alternate direction, and the macro's two
sweeps start at 25 C from the model's working point. KLU and Sparse agree within 0.56 uV on every
deck (make model-solver-check, commit dbde369), and the bench takes 51, 56 and 92 s of CPU at tt,
slow_cold and fast_hot against 6 min 27 s at tt before.

M3's current read through its own leakage
-----------------------------------------
With the cascode in, the model read VREF about 0.5 mV low at every temperature, lower still when
hot (model_agreement 0.555 to 1.085 mV). M3's current was taken as its change from the off point,
but the off point's VREF current holds M3's own leakage through the cascode, about 4 nA or 0.1% of
the branch, while R4's slope leaves it out. M3's current is now VREF / R4 plus what VOUT still
supplies, at five source temperatures, and the agreement is 0.085 to 0.215 mV. Holding the
cascode off with M3's drain pinned at 0.6 V was tried first and forward-biased MC's drain junction
whenever VREF was higher, which read R4 2% low when hot, so the cascode's gate is held at ground
and MC stays on.

Stepping left at fast_hot
-------------------------
At fast_hot three operating points of the model bench still passed through dynamic gmin stepping
(row model_stepping): the sources deck with the sources off at 55 and 85 C, and the noise deck's
first point at 85 C. None of these moved it: abstol 1e-10 to 1e-11, reltol 1e-5, gmin 1e-11 to
1e-15, itl1 400 and 1000, rshunt, a nodeset on Q2's node and on M3's drain, a pin on M3's drain,
the follower's pins at 0.25 and 0.3 V or through 1 kohm, the gate 0.1 V below the supply, Sparse
in place of KLU, and the off points as one sweep in temperature.

Cause: Q1 alone. One diode-connected npn13G2 unit with its collector held at 0.45 V by a source
steps at 55 and 85 C, and converges at once at 0.5 V and above, or at 25 C; itl1 1000, Sparse,
reltol 1e-3 and gmin 1e-10 do not change that. Newton's first iteration starts Q1's junctions at
their critical voltage, far above a collector held below 0.5 V when hot, and does not come back. In
eg_core with the rest of the deck, removing Q1 removed the stepping and removing any other part did
not. The noise deck's nodeset held X1 at 0.489 V in the same way. A DC sweep of the same unit from
0.6 V down to 0.40 V in 10 mV steps ran through without stepping, since each point starts from the
last.

Fix: every analysis of the sources deck starts with X1 at 0.6 V and sweeps it to the model's
voltage in eight steps; the off point is the sweep's last row, and the gate sweep carries the same
sweep of X1 inside each gate step and keeps the rows at the model's X1 (the bench checks both).
Altering X1 to its final voltage before a sweep that starts at 0.6 V was not enough: the gate
sweep's first point then started from the held X1 and stepped. The noise deck's nodeset holds only
the gate and leaves X1 free. model_stepping reads 0 at the three corners with every figure of the
bench unchanged (``signoff sim signoff/embergap.toml model --corner tt,slow_cold,fast_hot``:
agreement 0.163, 0.085 and 0.215 mV, noise error 0.81 to 1.62%).

PCell temporary files under make -j
-----------------------------------
``make -j8 all`` in a checkout of commit 20792e4 with no build folder stopped in layout/eg_core.py with "No such file or directory:
'/tmp/bondpad_code_pre.py'". The kit's PCell library writes each of its modules to
``TMPDIR/NAME_pre.py``, loads it and deletes it, so two layout scripts that start together delete
each other's files. The Makefile now gives each layout script its own TMPDIR under build/tmp. CI
builds with a serial make and had not met it.

The loop's sign left unjudged in eg_amp's configuration
-------------------------------------------------------
When the loop bench's DC phase became the row loop_dc_phase, the bench's own error line for a phase
beyond 90 degrees was taken out, so that an inverted loop prints its figure instead of stopping the
run. The row went into the macro's configuration only, and eg_amp's configuration, which runs the
same loop bench on the extracted amplifier, was then left with no check of the loop's sign. The row
is now in eg_amp's configuration as well (-0.013 deg at tt, ``signoff sim signoff/eg_amp.toml loop
--corner tt``).


The bypass switch at slow_cold
------------------------------
The plan sized the filter's bypass as a thin-oxide NMOS near W/L 3 to 4. A 1/0.13 um lv NMOS with
0.5 V on both sides and its gate at the supply measured 62 kohm at slow_cold (1.08 V, -40 C,
body at VSS), 4.0 kohm at tt and 1.7 kohm at fast_hot, so W/L 3 to 4 would be near 20 kohm there,
twice the plan's 10 kohm. A transmission gate of equal NMOS and PMOS reached 61 kohm: the PMOS,
with 0.5 V of gate drive and its n-well at the supply, adds almost nothing in the cold (hand op
runs of the devices on the corner headers). The bypass is a 7/0.13 um NMOS, about 9 kohm at
slow_cold.

The thin-oxide dummy's gate leakage through R_F
-----------------------------------------------
Without compensation the 7 um switch leaves 0.49, 0.69 and 0.97 mV of channel and overlap charge
on VREF at slow_cold, tt and fast_hot when it opens (a block deck of the filter fed from 0.5 V
behind 90 kohm), against the plan's 0.2 mV. The first cut put a half-size thin-oxide dummy on the
pin side, which cancelled the step to within 0.1 mV, but with its gate at the supply once the bypass
is open its gate leaks 64 pA into VREF at fast_hot (11 pA at tt), and through R_F that lifted VREF
0.78 mV above VRAW (``signoff sim signoff/embergap.toml dc --corner fast_hot``: VREF 0.49842 V
with VRAW at 0.49764 V). The dummy is now thick oxide, 5/0.45 um, whose gate does not leak: the
block deck put its step within 0.05 mV at the three corners, and the dc bench reads
bypass_dc_mv -0.057 mV at fast_hot with it.

VREF behind R_F's own capacitance
---------------------------------
With the bypass closed across R_F alone, the wake at slow_cold settled late and VREF was still
1.0 mV under its final value at the end of the 20 us run, so the wake bench could not time it
(``signoff sim signoff/embergap.toml wake --corner slow_cold``). Saved inner nodes showed the core
settled by 8 us and VRAW still climbing: rhigh's capacitance to the substrate, about 0.66 pF spread
along the 28 segments, charges through R_F itself with a slowest time constant of R_F C / pi^2,
about 2 us at slow_cold, and its current through R4 held VRAW down (0.64 mV at READY). When the
bypass opened, the lagging inner nodes pulled VREF down a further 0.4 mV, which then recovered only
with the filter's time constant. Three minimum-size switches on BYP now tie R_F's taps at 7, 14 and
21 segments to VRAW while the bypass is closed, which cuts that time constant by 16: the same run
settled at 8.41 us with VREF at its final value within 0.02 mV at the run's end.

Wake settling with C_F
----------------------
With C_F at 5 pF the wake settled 10.40 us after PD at slow_cold, over the plan's aim of 10 us, and
the READY margin was 1.49 us (``signoff sim signoff/embergap.toml wake --corner slow_cold``, before
the taps went in). C_F is 4 pF and R_F 28 segments instead of 24, which keeps the corner
near 1.2 kHz; noise rose from 42.3 to 43.3 uVrms at tt (``signoff sim signoff/embergap.toml noise
--corner tt``).

The wake's final value
----------------------
Once the bypass opens, VREF follows VRAW with the filter's time constant, so the last point of the
20 us run is not VREF's final value. An operating point after the transient in the same deck does
not serve: ngspice starts the sequencer's d_cosim model again for the new analysis, so READY and
RELEASE come back low and VREF clamped (a hand run at tt read 21.9 mV). A second circuit in the
same run would draw other mismatch deviations. The wake bench is therefore a command,
embergap.final_bench, that runs the transient deck and then the operating point of the same
netlist with the sequencer's bridge holding both its outputs high (benches/wake_final.sp), and
checks that both decks list the same instances in the same order, so that a mismatch sample is the
same part in both.

The wake under the trapezoidal rule
-----------------------------------
With C_F at 4 pF the wake at tt stopped with 'timestep too small' at 2.404 us, 0.4 us after PD
falls, during the start-up's kick (first in a supervisor npn13G2 unit, and after the taps went in,
in a Q1 unit), under the configuration's trapezoidal rule. The deck ran through with Gear, in
1 min 52 s against about 1 min 5 s, and the wake deck was given Gear. Under Gear at the default
tolerance, make seeds then stopped on three of 20 seeds at fast_hot, at 2.001 us (node EN, on PD's
fall) and at 2.275 and 2.277 us (a Q1 unit, during the kick), on commit c7760e7; the other 57 runs
went through with no fall of GOOD. With Gear at reltol 1e-4 all 60 seeds went through, but the CI
run of commit 6122aa0 then took the wake 14.4 CPU-minutes over the three corners against 4.5
before, and stopped on the toggle deck at tt under the trapezoidal rule at 1.404 us, again 0.4 us
after PD's fall. That run also took 12 min 31 s of wall time and 70 min of CPU time (5.0 and 27.7
reference wakes), at the wall budget.

The trapezoidal rule with ngspice's damping xmu at 0.4 (0.5 is the undamped rule) ran the failing
toggle and wake decks at tt and the three failing fast_hot seeds through, each in about 1 minute,
and make seeds under it went through on 59 of 60 seeds (Mismatch). The CI run of commit 25ae4ec
under it then stopped on the fastramp deck at tt at 1.599 us, which the undamped rule and Gear
had run through. Replacing R_F's rhigh segments with ideal resistors in a copy of the failing
decks did not help, so rhigh's model is not the cause; the failing instant is deterministic for a
deck (2.576 us on one slow_cold seed under every method and tolerance tried) and its root cause has
not been found. Gear at the default tolerance ran the four clocked decks (startup, toggle,
fastramp, wake) through at the three corners (hand runs of the decks of that CI run, about 2 to
2.8 minutes each and 6 to 6.5 for startup, twelve at a time), and the macro's configuration and
the seeds and crossings sweeps now run under Gear. The repower record in Crossings was made under
the undamped trapezoidal rule.

The power-down split at slow_cold
---------------------------------
The pd bench's check that its split by block adds up to the macro's current stopped the bench at
slow_cold (0.109 nA against 0.112 nA, 2.6% apart). The copy of the macro that the bench splits had
its enable cells on the bench's PD node, where the macro has them behind its PD buffer, so the
copy's buffer drove no gates and their leakage was missing. With the copy wired as the macro is,
the split reads 0.1356 nA against 0.1357 nA at slow_cold and 83.24 against 83.24 nA at fast_hot
(``signoff sim signoff/embergap.toml pd --corner slow_cold`` and ``--corner fast_hot``).

The dropout detector at fast MOS and slow passives
--------------------------------------------------
At ff MOS with wcs resistors, capacitors and bipolars, 1.08 V and -40 C, GOOD never rose: the
window bench put its rising threshold at 1.1595 V, and neither the wake nor the 50 us start-up
raised READY (``signoff sim sweeps/crossings.toml window``, ``wake`` and ``startup`` at
fast_mos_slow_passives_cold, commit 91a7b1a). The comparator had tripped at 1.045 V. The dropout
detector's SUP rose only near 1.16 V, because its pull-down grew against the npn's current from
two sides. The MDN stack on TAP carried 29 nA at ss and 69 nA at ff at 1.08 V and -40 C, and its
current rose with VDD about three times as fast as QD's, so at ff and cold the two crossed slowly
and late. And QD's 48-unit rhigh emitter string reads about 1.44 of nominal at wcs and -40 C,
against a bias copy that follows the core's rppd resistors. At ss the threshold came from somewhere
else again: QD saturated under its weak 0.15/10 um mirror, which multiplied the PMOS VSG by about
13, and at ss, bcs and 27 C SUP rose only 25 mV above the highest supply at which the comparator
reads a false good in dropout.

The detector now trips where QD's current passes a fixed share of the comparator's bias, which puts
its threshold near (VBE + 0.14 V) / 0.925. RE is 16 rppd segments of 0.5/138 um (1.15 Mohm), so RE
times the bias copy does not move with the resistor corner or temperature. MDB is 1.25/20 um, 88 to
140 nA at the trip; a first trial at 0.5/4 um rose from 94 to 179 nA with SUP at ff and cold,
through the short device's drain-induced barrier lowering, and put ff 80 mV above ss. The mirror is
1/2 um, so QD stays out of saturation. The stack keeps its two devices with their gates on rbn[20],
four units under TAP, where it carries 4 nA (ss) to 27 nA (ff) at the trip, at most a fifth of the
pull-down, and holds SUP low while the npn is off without the bias (hand operating points of
eg_analog at the trip supply at ff, ss and tt, -40 to 85 C). Its gates cannot go on ALIVEB instead,
which is high in power-down, because the thin oxide of the long stacks leaks tens of nanoamps there
(Gate leakage of the long stacks in power-down). Hand DC sweeps of eg_analog down from 1.15 V over
18 corner and temperature cases put SUP's threshold at 0.93 to 0.96 V at -40 C, 0.81 to 0.83 V at 27
C and 0.69 to 0.72 V at 85 C, 100 mV or more above the comparator's false good in dropout, where the
old detector sat at 0.855 to 1.16 V, 0.735 to 0.845 V and 0.655 to 0.78 V. The variants tried on the
same cases were the stack removed or made four long (ff still at 0.89 to 0.975 V, and 20 to 35 mV
over the false good at ss and bcs), MDB doubled on rhigh (1.0 V at ff, and 1.05 V at ss and 85 C
through the mirror's headroom), and the rppd string with MDB at 1.5/20 um (1.005 V at ff).

The stack's gates moved off TAP, so their gate leakage no longer pulls TAP down at fast_hot, and
the comparator's rising threshold there moved from 1.0265 to 1.0215 V (window bench). QD's larger
current and the bias copy add about 0.25 uA to the enabled current at tt (21.12 uA on the wake
bench).

A start for SUP in the DC decks
-------------------------------
With the stronger detector mirror, the supply bench at fast_mos_slow_passives_cold failed its
operating point through gmin and source stepping, fell back to a transient operating point and
swept VDD in a second DC state of the core (drop across R1 15 mV, VREF near 0.39 V), where the old
netlist had converged (``signoff sim sweeps/crossings.toml supply`` in ``make crossings``). SUP
swings rail to rail on a few nanoamps, so Newton from a zero guess found no way in. Every DC deck
now starts SUP at VDD, as the model's decks already did, and the same deck then converges without
stepping (drop across R1 42.3 mV, a hand run of the bench's deck). make supervisor-grid then found
the same fall-back on the window bench's operating point at tt with wcs resistors at 0 and 27 C and
at ff with bcs resistors and wcs bipolars at -40 C, where the old netlist converged. The decks now
also start DD 0.5 V under VDD, QE at 0.925 VDD less 0.7 V and the comparator's bias node NBS at
0.3 V. Starting the start-up's and the supervisor's logic nodes as well, as the model's decks do,
moved the fall-back to the trip bench at fast_mos_slow_passives_cold, so those stay free. With these
starts the three grid cases, and dc, supply, tc, trip, slowramp and window at the eight crossings,
converge with no transient operating point (``signoff sim sweeps/crossings.toml`` at those
corners). The second DC state that they had fallen into keeps X1 and GATE at their working values
with VREF near 0.39 V, the state described in Mismatch, GOOD's thresholds.

The outlier transients under the trapezoidal rule
-------------------------------------------------
The outlier sweep still ran under the trapezoidal rule, which the macro's configuration left when
the filter came in. Its nominal 1 ms ramp at fast_mos_slow_passives_cold stopped with 'timestep
too small' in a Q1 unit at 0.611 ms (``signoff sim sweeps/outliers.toml ramp fall``). Under Gear,
as in the macro's and the mismatch sweep's configurations, the same deck ran through, and the
outlier sweep now uses it.
