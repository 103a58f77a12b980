* Embergap trip: start-up decision point against X1 in operation
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
XENB ENB PD VDD 0 sg13g2_buf_1
XEN EN PD VDD 0 sg13g2_inv_1

* start-up alone, its sense input swept
VSENSE SENSE 0 0.5
xstart VDD 0 SENSE KICK ALIVE EN ENB eg_startup
RKICK VDD KICK 1meg

* the macro in operation, for X1
VREL RELS 0 {vdd}
RREL RELS REL 100
* READY held high with RELEASE: the filter's bypass open, as the macro runs after READY
X1 VDD 0 PD REL REL VREF GOOD eg_analog
CL VREF 0 2p

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(x1.gate)={vdd-0.5} v(x1.xloop.x1)=0.6 v(x1.xloop.x2)=0.6 v(vref)=0.5 v(x1.xloop.xcore.e2)=0.55
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.tap)={vdd*0.49} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4} v(xstart.sd)={vdd-0.4}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
op
let x1_op_v = v(x1.xloop.x1)
let r1_drop_v = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let vref_v = v(vref)
print x1_op_v
.endc

.include state_check.inc

.control
dc VSENSE 0.3 0.8 1m
meas dc trip_v when v(alive) = 0.5 rise = 1
let trip_margin_mv = (op1.x1_op_v - trip_v) * 1e3
print trip_margin_mv
.endc
.end
