* Embergap window: GOOD's rising and falling supply thresholds, by DC sweeps from the working point
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
RREL VDD REL 100
* READY held high with RELEASE: the filter's bypass open, as the macro runs after READY
X1 VDD 0 PD REL REL VREF GOOD eg_analog
CL VREF 0 2p

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point, at the corner's supply and again at the
* first point of each sweep. The mirror nodes of the start-up and the dropout
* detector carry no current at a zero guess, so they get a start too, as do the
* detector's emitter, output and bias.
.nodeset v(x1.gate)={vdd-0.5} v(x1.xloop.x1)=0.6 v(x1.xloop.x2)=0.6 v(vref)=0.5 v(x1.xloop.xcore.e2)=0.55
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4} v(x1.xloop.xsup.tap)={vdd*0.49}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
op
let vref_top = v(vref)
let good_top = v(good) / v(vdd)
let vdd_top = v(vdd)
let r1_drop_v = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.control
* With GOOD low at the corner's supply there is no falling threshold, so its
* rows get no figure and fail, while the rising sweep still gives the threshold.
if good_top le 0.5
  echo "GOOD reads low at the working point: no falling threshold and no VREF error on the way down"
else
  * falling threshold, and VREF while GOOD is high on the way down
  dc VDD $&vdd_top 0.8 -1m
  let good_ratio = v(good) / v(vdd)
  meas dc good_fall_v when good_ratio = 0.5 fall = 1
  let vref_off = abs(v(vref) - op1.vref_top) * (good_ratio gt 0.5)
  let good_vref_error_mv = vecmax(vref_off) * 1e3
  print good_vref_error_mv
end

* rising threshold, from the core running at 0.9 V
dc VDD 0.9 1.32 1m
let good_ratio = v(good) / v(vdd)
let r1_drop = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
if r1_drop[0] < 0.03
  echo "Error: core off at 0.9 V, drop across R1 below 30 mV, so the rising sweep starts from the wrong state"
end
* A GOOD already high at the sweep's start puts the threshold at or below 0.9 V.
* That is reported as 0.9 V, which fails the window's lower limit.
if good_ratio[0] gt 0.5
  echo "GOOD reads high at 0.9 V, the start of the rising sweep: good_rise_v is that bound"
  let good_rise_v = 0.9
  print good_rise_v
else
  meas dc good_rise_v when good_ratio = 0.5 rise = 1
end
.endc
.end
