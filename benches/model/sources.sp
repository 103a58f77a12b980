* Embergap model: M1, M2 and M3 of eg_core and the start-up's sense at the model's working points
* The model bench puts the kit header and the cells' netlist ahead of this deck,
* and writes sources_points.inc with the drain voltages at each temperature.

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VCLAMP CLAMP 0 0
VGATE GATE 0 {vdd}
VX1 X1 0 0.6
VX2 X2 0 0.6
VOUT VREF 0 0.5
XCORE VDD 0 GATE X1 X2 VREF EN ENB CLAMP eg_core

* the start-up's sense unit hangs on X1 in the macro
VSENSE SENSE 0 0.6
XSTART VDD 0 SENSE GATE ALIVE EN ENB eg_startup

.option sparse reltol=1e-6

.include sources_points.inc
.end
