* Embergap model: Q1 and Q2 clusters and the resistors of eg_core, sources off
* The model bench puts the kit header and the cells' netlist ahead of this deck.

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VCLAMP CLAMP 0 0
VGATE GATE 0 {vdd}
IX1 0 X1 dc 3u
IX2 0 X2 dc 3u
IREF 0 VREF dc 3u
XCORE VDD 0 GATE X1 X2 VREF EN ENB CLAMP eg_core

* With the sources off, the follower's nodes are held only by leakage, so each gets a
* source. The cascode's gate at ground keeps MC on, so M3's drain follows VREF. With MC
* off, VREF above M3's drain forward-biased MC's drain junction when hot, and R4 read 2% low.
VCG xcore.cg 0 0
VND xcore.nd 0 0

* The off sources' fingers on X1 and X2 keep Newton from meeting the default
* current tolerance of 1 pA, and the sweeps fell into gmin and source stepping.
* At 10 pA every point converges, and the result agrees with Sparse and with a
* fresh operating point to well under 1 uV.
.option klu reltol=1e-6 abstol=1e-11
.nodeset v(x1)=0.6 v(x2)=0.6 v(xcore.e2)=0.55 v(vref)=0.48

.control
set wr_singlescale
set wr_vecnames

* clusters at five currents into X1 and X2, about the working point at every corner,
* on a 10 C grid; each sweep starts where the last one ended
let index = 0
foreach current 3u 4u 5u 6.5u 9u
  alter ix1 dc = $current
  alter ix2 dc = $current
  alter iref dc = $current
  if index % 2 = 0
    dc temp -45 85 10
  else
    dc temp 85 -45 -10
  end
  wrdata clusters_{$&index}.dat v(x1) v(x2) v(xcore.e2) v(vref)
  let index = index + 1
end

* R3 legs near 0.1 V, where Q1 and Q2 carry nothing, at two currents so that the
* off sources' leakage drops out. Below ground the collector-substrate diodes conduct when hot.
* VREF takes a small current too: with 8 uA left on it from the cluster sweeps, the legs'
* sweep lost its operating point at -40 C at slow_cold once the cascode was in.
let index = 0
foreach current 0.4u 0.2u
  alter ix1 dc = $current
  alter ix2 dc = $current
  alter iref dc = 0.2u
  if index % 2 = 0
    dc temp 85 -45 -10
  else
    dc temp -45 85 10
  end
  wrdata legs_{$&index}.dat v(x1) v(x2)
  let index = index + 1
end
.endc
.end
