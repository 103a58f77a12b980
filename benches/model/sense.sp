* Embergap model: the current that the start-up's sense unit draws from X1
* The model bench puts the kit header and the cells' netlist ahead of this deck,
* and writes sense_points.inc with X1 at each temperature.
* In the sources deck this circuit hit a singular matrix at an inner gate node of its
* logic at -45 C at slow_cold and fast_hot, so it runs alone.

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VGATE GATE 0 {vdd}
VSENSE SENSE 0 0.6
XSTART VDD 0 SENSE GATE ALIVE EN ENB eg_startup

.option klu reltol=1e-6 abstol=1e-11
.nodeset v(xstart.sd)={vdd-0.4} v(xstart.sp)={vdd} v(xstart.spb)=0 v(alive)={vdd} v(xstart.kon)=0

.include sense_points.inc
.end
