* Embergap wake: whole macro from PD falling, 16 MHz clock. embergap.final_bench runs it,
* with VREF's final value from the operating point of wake_final.sp
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
RPD PDS PD 100
VCLK CLKS 0 PULSE(0 {vdd} 10n 2n 2n 29.25n 62.5n)
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

.save v(vref) v(ready) v(pd) i(vdd) v(x1.good)

.control
tran 10n 20u
meas tran vref_v find v(vref) at = 20u
* The sequencer draws nothing through d_cosim, so the window needs no wait for READY.
meas tran idd_avg avg i(vdd) from = 16u to = 20u
let idd_ua = -idd_avg * 1e6
print idd_ua
set wr_singlescale
set wr_vecnames
let good = v(x1.good)
wrdata wake.dat vref ready pd good
.endc
.end
