* Embergap pd: supply current with PD high and the clock stopped
.include ../spice/embergap.spice

VDD VDD 0 {vdd}
VPD PDS 0 {vdd}
RPD PDS PD 100
VCLK CLKS 0 0
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

.save v(vref) v(ready) i(vdd)

.control
tran 10n 20u
meas tran idd_avg avg i(vdd) from = 10u to = 20u
meas tran vref_max_v max v(vref) from = 10u to = 20u
let idd_na = -idd_avg * 1e9
print idd_na
.endc
.end
