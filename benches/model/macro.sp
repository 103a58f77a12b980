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

* current tolerance as in the clusters deck
.option klu reltol=1e-6 abstol=1e-11

* The start-up's and the supervisor's logic nodes start in the working state, and the
* core where the model puts it at 25 C (macro_start.inc, written by the model bench).
* Without them the first point hit a singular matrix in a resistor's inner node and gmin stepping.
.include macro_start.inc
.nodeset v(xamp.tail)=0.3 v(xamp.diode)={vdd-0.5} v(xsup.tap)={vdd*0.49} v(xsup.dd)={vdd-0.4} v(xstart.sd)={vdd-0.4}
+ v(xsup.vs)={vdd} v(xcore.d3)=0.6 v(xcore.cg)=0.25
+ v(xstart.sp)={vdd} v(xstart.spb)=0 v(alive)={vdd} v(xstart.kon)=0 v(xsup.aliveb)=0
+ v(xsup.co)={vdd} v(xsup.cob)=0 v(xsup.sup)={vdd} v(xsup.supb)=0 v(good)={vdd}

.control
set wr_singlescale
set wr_vecnames

* Both sweeps start from the nodesets near room temperature, because a first point
* at -40 C fell into gmin stepping.
dc temp 25 85 5
wrdata macro_hot.dat v(vref) v(x1) v(x2) v(xcore.e2) v(gate)
dc temp 20 -40 -5
wrdata macro_cold.dat v(vref) v(x1) v(x2) v(xcore.e2) v(gate)
.endc
.end
