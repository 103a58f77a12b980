* Embergap lowsupply: eg_analog without the clock on supply plateaus from 0.4 to 0.95 V, PD low
.include ../spice/embergap.spice
.include leaves.inc

* 8 us plateaus joined by 1 us steps
VDD VDD 0 PWL(0 0 5u 0.4 13u 0.4 14u 0.5 22u 0.5 23u 0.6 31u 0.6 32u 0.7 40u 0.7
+ 41u 0.8 49u 0.8 50u 0.85 58u 0.85 59u 0.9 67u 0.9 68u 0.95 76u 0.95)
VPD PDS 0 0
RPD PDS PD 100
RREL VDD REL 100
* READY held low: the filter's bypass closed, as before the sequencer's count ends
X1 VDD 0 PD REL 0 VREF GOOD eg_analog
CL VREF 0 2p
CG GOOD 0 5f

.save v(vdd) v(vref) v(good)

.control
tran 10n 76u
set wr_singlescale
set wr_vecnames
wrdata lowsupply.dat vdd vref good
.endc
.end
