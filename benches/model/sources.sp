* Embergap model: M1, M2 and M3 of eg_core at the model's working points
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

* With the gate at the supply, M4 is off and the follower and the cascode's gate
* float. These pins hold them for the off point and are opened (1e15 ohm) for the gate sweep.
RPCG xcore.cg CGPIN 1
VPCG CGPIN 0 0
RPND xcore.nd NDPIN 1
VPND NDPIN 0 0

* current tolerance as in the clusters deck
.option klu reltol=1e-6 abstol=1e-11

.include sources_points.inc
.end
