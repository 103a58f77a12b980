* Embergap model: transistor VREF of the four leaves from -40 to 85 C
* The model bench puts the kit header and the cells' netlist ahead of this deck.
* The kit cells that make EN, ENB and CLAMP in eg_analog are static here, so sources stand in.

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VCLAMP CLAMP 0 0
XCORE VDD 0 GATE X1 X2 VREF EN ENB CLAMP eg_core
XAMP VDD 0 X2 X1 GATE GATE EN ENB eg_amp
XSTART VDD 0 X1 GATE ALIVE EN ENB eg_startup
XSUP VDD 0 GATE ALIVE GOOD EN ENB eg_supervisor
CL VREF 0 2p

.option sparse reltol=1e-6
.nodeset v(gate)={vdd-0.5} v(x1)=0.6 v(x2)=0.6 v(vref)=0.5 v(xcore.e2)=0.55
+ v(xamp.tail)=0.3 v(xamp.diode)={vdd-0.5} v(xsup.tap)={vdd*0.49} v(xsup.dd)={vdd-0.4} v(xstart.sd)={vdd-0.4}
+ v(xsup.vs)={vdd} v(xcore.d3)=0.6 v(xcore.cg)=0.25

.control
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
wrdata macro.dat v(vref) v(x1) v(x2) v(xcore.e2) v(gate)
.endc
.end
