* Embergap loop: core loop gain at GATE by voltage and current injection
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
XENB ENB PD VDD 0 sg13g2_buf_1
XEN EN PD VDD 0 sg13g2_inv_1

* eg_analog with the probe between the amplifier output and every gate on GATE
xcore VDD 0 GATE X1 X2 VREF EN ENB 0 eg_core
xamp VDD 0 X2 X1 AOUT GATE EN ENB eg_amp
xstart VDD 0 X1 GATE ALIVE EN ENB eg_startup
xsup VDD 0 GATE ALIVE GOOD EN ENB eg_supervisor
CL VREF 0 2p

* probe
VINJ GATE AOUT DC 0 AC 1
IINJ 0 GATE DC 0 AC 0

* node resistances with GATE held
CBRK GATE 0 1e-18
IX1 0 X1 DC 0 AC 0
IX2 0 X2 DC 0 AC 0
IMIR 0 xamp.diode DC 0 AC 0

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(gate)={vdd-0.5} v(x1)=0.6 v(x2)=0.6 v(vref)=0.5 v(xcore.e2)=0.55
+ v(xamp.tail)=0.3 v(xamp.diode)={vdd-0.5} v(xsup.tap)={vdd*0.49} v(xsup.dd)={vdd-0.4} v(xstart.sd)={vdd-0.4}
+ v(xsup.vs)={vdd} v(xcore.d3)=0.6 v(xcore.cg)=0.25

.control
op
let r1_drop_v = v(x2) - v(xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.include loop_probe.inc

.control
alter @iinj[acmag] = 0
alter cbrk = 1
alter @ix1[acmag] = 1
ac lin 1 10 10
let r_x1_kohm = mag(v(x1)) / 1e3
print r_x1_kohm
alter @ix1[acmag] = 0
alter @ix2[acmag] = 1
ac lin 1 10 10
let r_x2_kohm = mag(v(x2)) / 1e3
print r_x2_kohm
alter @ix2[acmag] = 0
alter @imir[acmag] = 1
ac lin 1 10 10
let r_mirror_kohm = mag(v(xamp.diode)) / 1e3
print r_mirror_kohm
.endc
.end
