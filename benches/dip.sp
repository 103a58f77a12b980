* Embergap dip: supply up over 50 us and held, down to 0.9 V over 1 ms, held, and back over 1 ms, PD low, no clock
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 PWL(0 0 50u {vdd} 150u {vdd} 1.15m 0.9 1.25m 0.9 2.25m {vdd} 2.35m {vdd})
VPD PDS 0 0
RPD PDS PD 100
RREL VDD REL 100
* READY held low: the filter's bypass closed, as before the sequencer's count ends
X1 VDD 0 PD REL 0 VREF GOOD eg_analog
CL VREF 0 2p
CG GOOD 0 5f

.save v(vdd) v(vref) v(good)

.control
tran 100n 2.35m
meas tran vref_v find v(vref) at = 150u
set wr_singlescale
set wr_vecnames
wrdata dip.dat vdd vref good
.endc
.end
