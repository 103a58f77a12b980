* Leaf cells as exported from their schematics. A configuration that signs off
* a cell supplies its own netlist for it, and this copy is then dropped.
.include ../build/xschem/eg_core.spice
.include ../build/xschem/eg_amp.spice
.include ../build/xschem/eg_startup.spice
.include ../build/xschem/eg_supervisor.spice
.include ../build/xschem/eg_filter.spice
