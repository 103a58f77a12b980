* Embergap startup: supply ramp from zero over 50 us with PD low and the clock running
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 PWL(0 0 50u {vdd})
VPD PDS 0 0
RPD PDS PD 100
VCLK CLKS 0 PULSE(0 {vdd} 10n 2n 2n 29.25n 62.5n)
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

.save v(vref) v(ready) v(vdd)

.control
tran 10n 65u
meas tran vref_v find v(vref) at = 65u
set wr_singlescale
set wr_vecnames
wrdata startup.dat vref ready vdd
.endc
.end
