* Embergap sag: start-up with the clock running, then the supply sags to 0.75 V for 40 us and comes back
.include ../spice/embergap.spice
.include leaves.inc

* READY is high by about 70 us, so the sag starts at 75 us
VDD VDD 0 PWL(0 0 50u {vdd} 75u {vdd} 77u 0.75 117u 0.75 119u {vdd})
VPD PDS 0 0
RPD PDS PD 100
VCLK CLKS 0 PULSE(0 {vdd} 10n 2n 2n 29.25n 62.5n)
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

.save v(vref) v(ready) v(vdd)

.control
tran 10n 149u
meas tran vref_v find v(vref) at = 149u
set wr_singlescale
set wr_vecnames
wrdata sag.dat vdd vref ready
.endc
.end
