* Embergap noise: output noise at VREF from 10 Hz to 100 kHz, an estimate from .noise
.include ../spice/embergap.spice

VDD VDD 0 DC {vdd} AC 0
VPD PDS 0 0
RPD PDS PD 100
VREL RELS 0 {vdd}
RREL RELS REL 100
X1 VDD 0 PD REL VREF GOOD eg_analog
CL VREF 0 2p

* DC figures of a few ppm need a tighter tolerance than the transients
.option reltol=1e-4

.control
op
let r1_drop_v = v(x1.x2) - v(x1.xcore.e2)
let vref_v = v(vref)
.endc

.include state_check.inc

.control
noise v(vref) VDD dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms

* spot densities at 10 kHz, device by device
noise v(vref) VDD lin 1 10k 10k 1
print all > noise.txt
.endc
.end
