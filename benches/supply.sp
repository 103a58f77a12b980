* Embergap supply: DC rejection from 1.08 to 1.32 V, rejection at 1 MHz, and the output
* filter's output resistance and DC error
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 DC {vdd} AC 1
VPD PDS 0 0
RPD PDS PD 100
VREL RELS 0 {vdd}
RREL RELS REL 100
* READY high: the filter's bypass open, as the macro runs after READY
VRDY RDY 0 {vdd}
X1 VDD 0 PD REL RDY VREF GOOD eg_analog
CL VREF 0 2p
* a load's leakage, for the output resistance
ILOAD VREF 0 0

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(x1.gate)={vdd-0.5} v(x1.xloop.x1)=0.6 v(x1.xloop.x2)=0.6 v(vref)=0.5 v(x1.xloop.xcore.e2)=0.55
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.tap)={vdd*0.49} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
ac lin 1 1meg 1meg
let psrr_1mhz_db = -db(v(vref))
print psrr_1mhz_db
ac dec 10 10 100meg
wrdata supply_ac.dat v(vref)

dc VDD 1.08 1.32 0.02
let drop = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let r1_drop_min_v = vecmin(drop)
print r1_drop_min_v
if r1_drop_min_v < 0.03
  echo "Error: core off its working point, drop across R1 below 30 mV"
end
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat vdd vref
.endc

* At the corner's supply: the output resistance after READY, from 1 nA drawn from the pin,
* and then the same point with the bypass closed, as before READY. The difference is the
* leakage into the pin times R_F, which the plan bounds at 0.2 mV.
.control
op
let vref_open = v(vref)
set vref_open = $&vref_open
alter iload dc = 1n
op
let rout_mohm = ($vref_open - v(vref)) / 1e-9 / 1e6
let load_leak_pa = 0.2e-3 / (rout_mohm * 1e6) * 1e12
print rout_mohm load_leak_pa
alter iload dc = 0
alter vrdy dc = 0
op
let bypass_dc_mv = ($vref_open - v(vref)) * 1e3
print bypass_dc_mv
.endc
.end
