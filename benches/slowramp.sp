* Embergap slowramp: VREF when GOOD rises on a supply ramp slow enough to be a DC sweep
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
VREL RELS 0 {vdd}
RREL RELS REL 100
* READY held low: the filter's bypass closed, as before the sequencer's count ends
X1 VDD 0 PD REL 0 VREF GOOD eg_analog
CL VREF 0 2p

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(x1.gate)={vdd-0.5} v(x1.xloop.x1)=0.6 v(x1.xloop.x2)=0.6 v(vref)=0.5 v(x1.xloop.xcore.e2)=0.55
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.tap)={vdd*0.49} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
op
let vref_final = v(vref)
let r1_drop_v = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.control
dc VDD 0.8 1.32 1m
meas dc good_vdd_v when v(good) = 0.5 rise = 1
meas dc vref_at_good_v find v(vref) at = good_vdd_v
let vref_error_at_good_mv = abs(vref_at_good_v - op1.vref_final) * 1e3
print vref_error_at_good_mv
.endc
.end
