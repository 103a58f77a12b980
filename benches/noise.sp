* Embergap noise: output noise at VREF from 10 Hz to 100 kHz, an estimate from .noise,
* with the filter's bypass open as after READY
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 DC {vdd} AC 0
VPD PDS 0 0
RPD PDS PD 100
VREL RELS 0 {vdd}
RREL RELS REL 100
* READY high: the filter's bypass open, as the macro runs after READY
VRDY RDY 0 {vdd}
X1 VDD 0 PD REL RDY VREF GOOD eg_analog
CL VREF 0 2p

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

* Newton starts at the working point. From zero, some mismatch samples hit a
* singular matrix in the resistors' inner nodes before gmin stepping.
.nodeset v(x1.gate)={vdd-0.5} v(x1.xloop.x1)=0.6 v(x1.xloop.x2)=0.6 v(vref)=0.5 v(x1.xloop.xcore.e2)=0.55
+ v(x1.xloop.xamp.tail)=0.3 v(x1.xloop.xamp.diode)={vdd-0.5} v(x1.xloop.xsup.tap)={vdd*0.49} v(x1.xloop.xsup.dd)={vdd-0.5} v(x1.xloop.xsup.qe)={0.925*vdd-0.7} v(x1.xloop.xsup.sup)={vdd} v(x1.xloop.xsup.nbs)=0.3 v(x1.xloop.xstart.sd)={vdd-0.4}
+ v(x1.xloop.xsup.vs)={vdd} v(x1.xloop.xcore.d3)=0.6 v(x1.xloop.xcore.cg)=0.25

.control
op
let r1_drop_v = v(x1.xloop.x2) - v(x1.xloop.xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.control
* KLU breaks .noise, so the noise runs go back to Sparse after the operating point
option sparse
noise v(vref) VDD dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
wrdata noise_density.dat noise1.onoise_spectrum

* spot densities at 10 kHz, device by device, after the filter (VREF) and before it (VRAW)
noise v(vref) VDD lin 1 10k 10k 1
print all > noise.txt
noise v(x1.xloop.vraw) VDD lin 1 10k 10k 1
print all > noise_vraw.txt

* VREF's noise before READY, with the bypass closed, for the datasheet
alter vrdy dc = 0
noise v(vref) VDD dec 20 10 100k
* (the spot runs above made one plot each, noise3 and noise4, so this run's are noise5 and noise6)
setplot noise6
let vn_closed_uvrms = onoise_total * 1e6
print vn_closed_uvrms
wrdata noise_density_closed.dat noise5.onoise_spectrum
.endc
.end
