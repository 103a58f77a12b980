* Embergap toggle: PD pulsed high during start-up, then again once READY is high
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 2u 0 2.002u {vdd} 2.1u {vdd} 2.102u 0
+ 16u 0 16.002u {vdd} 16.1u {vdd} 16.102u 0)
RPD PDS PD 100
VCLK CLKS 0 PULSE(0 {vdd} 10n 2n 2n 29.25n 62.5n)
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

.save v(vref) v(ready) v(pd)

.control
tran 10n 17u
meas tran vref_v find v(vref) at = 15.9u
set wr_singlescale
set wr_vecnames
wrdata toggle.dat vref ready pd
.endc
.end
