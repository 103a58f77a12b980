* Embergap offset: VREF moved by 1 mV in series with the amplifier input, both polarities
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
XENB ENB PD VDD 0 sg13g2_buf_1
XEN EN PD VDD 0 sg13g2_inv_1

* eg_analog with the error source at the amplifier input on X2
xcore VDD 0 GATE X1 X2 VREF EN ENB 0 eg_core
xamp VDD 0 INP X1 GATE GATE EN ENB eg_amp
xstart VDD 0 X1 GATE ALIVE EN ENB eg_startup
xsup VDD 0 GATE ALIVE GOOD EN ENB eg_supervisor
CL VREF 0 2p
VOS INP X2 DC 0

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(gate)={vdd-0.5} v(x1)=0.6 v(x2)=0.6 v(vref)=0.5 v(xcore.e2)=0.55
+ v(xamp.tail)=0.3 v(xamp.diode)={vdd-0.5} v(xsup.tap)={vdd*0.49} v(xsup.dd)={vdd-0.5} v(xsup.qe)={0.925*vdd-0.7} v(xsup.sup)={vdd} v(xsup.nbs)=0.3 v(xstart.sd)={vdd-0.4}
+ v(xsup.vs)={vdd} v(xcore.d3)=0.6 v(xcore.cg)=0.25

.control
op
let vref_zero = v(vref)
let r1_drop_v = v(x2) - v(xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.control
alter vos = 1m
op
let vref_plus = v(vref)
alter vos = -1m
op
let vref_minus = v(vref)
let shift_plus_mv = (op2.vref_plus - op1.vref_zero) * 1e3
let shift_minus_mv = (vref_minus - op1.vref_zero) * 1e3
let offset_gain = (op2.vref_plus - vref_minus) / 2e-3
let offset_gain_abs = abs(offset_gain)
print shift_plus_mv shift_minus_mv offset_gain offset_gain_abs
.endc
.end
