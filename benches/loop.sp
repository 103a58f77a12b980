* Embergap loop: core loop gain at GATE by voltage and current injection
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
VREL RELS 0 {vdd}
RREL RELS REL 100

* eg_analog's own wiring, with the probe between the amplifier output and every gate on GATE,
* and READY held high with RELEASE, so the filter's bypass is open as after READY
xloop VDD 0 PD REL REL VREF GOOD AOUT GATE eg_loop
CL VREF 0 2p

* probe
VINJ GATE AOUT DC 0 AC 1
IINJ 0 GATE DC 0 AC 0

* DC servo on the core's own sign. An inverted loop keeps its balanced point, but
* gmin stepping slides off it into a latch, so the servo holds X2 - X1 at VSET and
* VSET is then moved to where the servo carries no current. The inductor and
* capacitor keep the servo out of every frequency that the probe reads. Its 100 uS
* is about three times the amplifier's own transconductance (29 uS at tt), so its
* sign rules at DC with the amplifier either way round.
VSET XSET xloop.x1 DC 0
GSERVO 0 SZ xloop.x2 XSET 100u
CSERVO SZ 0 1
LSERVO SZ GATE 1e12

* node resistances with GATE held
CBRK GATE 0 1e-18
IX1 0 xloop.x1 DC 0 AC 0
IX2 0 xloop.x2 DC 0 AC 0
IMIR 0 xloop.xamp.diode DC 0 AC 0

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(gate)={vdd-0.5} v(xloop.x1)=0.6 v(xloop.x2)=0.6 v(vref)=0.5 v(xloop.xcore.e2)=0.55
+ v(xloop.xamp.tail)=0.3 v(xloop.xamp.diode)={vdd-0.5} v(xloop.xsup.tap)={vdd*0.49} v(xloop.xsup.dd)={vdd-0.5} v(xloop.xsup.qe)={0.925*vdd-0.7} v(xloop.xsup.sup)={vdd} v(xloop.xsup.nbs)=0.3
+ v(xloop.xstart.sd)={vdd-0.4} v(xloop.xsup.vs)={vdd} v(xloop.xcore.d3)=0.6 v(xloop.xcore.cg)=0.25

.control
* VSET's sweep spans many times the amplifier's input offset
dc VSET -5m 5m 0.25m
meas dc vset_balance when i(lservo) = 0
alter vset dc = vset_balance
op
let servo_na = i(lservo) * 1e9
print servo_na
let r1_drop_v = v(xloop.x2) - v(xloop.xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.include loop_probe.inc

.control
alter @iinj[acmag] = 0
alter cbrk = 1
alter @ix1[acmag] = 1
ac lin 1 10 10
let r_x1_kohm = mag(v(xloop.x1)) / 1e3
print r_x1_kohm
alter @ix1[acmag] = 0
alter @ix2[acmag] = 1
ac lin 1 10 10
let r_x2_kohm = mag(v(xloop.x2)) / 1e3
print r_x2_kohm
alter @ix2[acmag] = 0
alter @imir[acmag] = 1
ac lin 1 10 10
let r_mirror_kohm = mag(v(xloop.xamp.diode)) / 1e3
print r_mirror_kohm
.endc
.end
