* Embergap wake, final value: the operating point of the wake's netlist after READY
* embergap.final_bench runs this deck with the sequencer's bridge holding READY and
* RELEASE high, so the filter's bypass is open and the clamp released, as after READY.
* The instances are the wake deck's, in its order, so that a mismatch sample is the same.
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
VCLK CLKS 0 0
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point
.nodeset v(x1.xanalog.gate)={vdd-0.5} v(x1.xanalog.xloop.x1)=0.6 v(x1.xanalog.xloop.x2)=0.6 v(vref)=0.5
+ v(x1.xanalog.xloop.vraw)=0.5 v(x1.xanalog.xloop.xcore.e2)=0.55 v(x1.xanalog.xloop.xamp.tail)=0.3
+ v(x1.xanalog.xloop.xamp.diode)={vdd-0.5} v(x1.xanalog.xloop.xsup.tap)={vdd*0.49}
+ v(x1.xanalog.xloop.xsup.dd)={vdd-0.5} v(x1.xanalog.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xanalog.xloop.xsup.sup)={vdd} v(x1.xanalog.xloop.xsup.nbs)=0.3 v(x1.xanalog.xloop.xstart.sd)={vdd-0.4}
+ v(x1.xanalog.xloop.xsup.vs)={vdd} v(x1.xanalog.xloop.xcore.d3)=0.6 v(x1.xanalog.xloop.xcore.cg)=0.25

.control
op
let vref_final_v = v(vref)
let ready_v = v(ready)
let half_vdd = v(vdd) / 2
print vref_final_v ready_v
if ready_v < half_vdd
  echo "Error: READY is low in the final operating point"
end
let r1_drop = v(x1.xanalog.xloop.x2) - v(x1.xanalog.xloop.xcore.e2)
if r1_drop < 0.03
  echo "Error: core off its working point, drop across R1 below 30 mV"
end
.endc
.end
