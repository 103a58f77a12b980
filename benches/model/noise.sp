* Embergap model: transistor noise at VREF from 10 Hz to 100 kHz, set up as the noise bench,
* with the output filter's bypass open
* The model bench puts the kit header and the cells' netlist ahead of this deck.

VDD VDD 0 DC {vdd} AC 0
VEN EN 0 {vdd}
VENB ENB 0 0
VCLAMP CLAMP 0 0
VBYP BYP 0 0
VBYPB BYPB 0 {vdd}
XCORE VDD 0 GATE X1 X2 VRAW EN ENB CLAMP eg_core
XAMP VDD 0 X2 X1 GATE GATE EN ENB eg_amp
XSTART VDD 0 X1 GATE ALIVE EN ENB eg_startup
XSUP VDD 0 GATE ALIVE GOOD EN ENB eg_supervisor
* the output filter with its bypass open, as the noise bench has it after READY
XFILT 0 VRAW VREF BYP BYPB CLAMP eg_filter
CL VREF 0 2p

* KLU breaks .noise
.option sparse reltol=1e-6 abstol=1e-11
* the gate where the model puts it (noise_start.inc, written by the model bench); X1 is left
* free, since X1 held near 0.49 V at 85 C sends the first iteration into gmin stepping
.include noise_start.inc
.nodeset v(xamp.tail)=0.3 v(xamp.diode)={vdd-0.5} v(xsup.tap)={vdd*0.49} v(xsup.dd)={vdd-0.4} v(xstart.sd)={vdd-0.4}
+ v(xsup.vs)={vdd} v(xcore.d3)=0.6 v(xcore.cg)=0.25
+ v(xstart.sp)={vdd} v(xstart.spb)=0 v(alive)={vdd} v(xstart.kon)=0 v(xsup.aliveb)=0
+ v(xsup.co)={vdd} v(xsup.cob)=0 v(xsup.sup)={vdd} v(xsup.supb)=0 v(good)={vdd}

.control
set wr_singlescale
set wr_vecnames
noise v(vref) VDD dec 20 10 100k
wrdata noise_macro.dat noise1.onoise_spectrum
print noise2.onoise_total
.endc
.end
