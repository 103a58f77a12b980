* Embergap dc: operating point of eg_analog into its 2 pF load
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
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
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.tap)={vdd*0.49} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
op
let vref_v = v(vref)
let r1_drop_v = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.include state_check.inc

.end
