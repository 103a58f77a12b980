* Embergap model: Q1 and Q2 clusters and the resistors of eg_core, sources off
* The model bench puts the kit header and the cells' netlist ahead of this deck.

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VCLAMP CLAMP 0 0
VGATE GATE 0 {vdd}
IX1 0 X1 dc 4u
IX2 0 X2 dc 4u
IREF 0 VREF dc 4u
XCORE VDD 0 GATE X1 X2 VREF EN ENB CLAMP eg_core

* The cascode's gate is held at ground, so M3's drain follows VREF while the sources are off.
* Left open, the cascode and its follower float and the temperature sweeps lose their way.
VCG xcore.cg 0 0

* KLU gave millivolts of error on the extracted core with its sources off,
* so this deck solves with Sparse and a tight tolerance.
.option sparse reltol=1e-6
.nodeset v(x1)=0.6 v(x2)=0.6 v(xcore.e2)=0.55 v(vref)=0.48 v(xcore.d3)=0.48 v(xcore.nd)=0

.control
set wr_singlescale
set wr_vecnames

* clusters at five currents into X1 and X2, about the working point at every corner
let index = 0
foreach current 3u 4u 5u 6.5u 9u
  alter ix1 dc = $current
  alter ix2 dc = $current
  alter iref dc = $current
  dc temp -40 85 5
  wrdata clusters_{$&index}.dat v(x1) v(x2) v(xcore.e2) v(vref)
  let index = index + 1
end

* R3 legs near 0.1 V, where Q1 and Q2 carry nothing, at two currents so that the
* off sources' leakage drops out. Below ground the collector-substrate diodes conduct when hot.
* VREF takes a small current too: with 8 uA left on it from the cluster sweeps, the legs'
* sweep lost its operating point at -40 C at slow_cold once the cascode was in.
let index = 0
foreach current 0.2u 0.4u
  alter ix1 dc = $current
  alter ix2 dc = $current
  alter iref dc = 0.2u
  dc temp -40 85 5
  wrdata legs_{$&index}.dat v(x1) v(x2)
  let index = index + 1
end
.endc
.end
