* Embergap pd: supply current with PD high and the clock stopped, split by block
.include ../spice/embergap.spice
.include leaves.inc

VDD VDD 0 {vdd}
VPD PDS 0 {vdd}
RPD PDS PD 100
VCLK CLKS 0 0
RCLK CLKS CLK 100
X1 VDD 0 PD CLK VREF READY embergap
CL VREF 0 2p
CR READY 0 20f

* The same blocks again on their own supply, each one's current probed at its
* VDD pin. ngspice probes only instances at the top, so the macro is laid out
* here as spice/embergap.spice has it, with the sequencer's outputs at rest.
VDDS VDDS 0 {vdd}
VRELS RELS 0 0
VRDYS RDYS 0 0
XENB ENBS PDBS VDDS 0 sg13g2_buf_1
XEN ENS PDBS VDDS 0 sg13g2_inv_1
XCLAMP CLAMPS RELS VDDS 0 sg13g2_inv_1
XBYP BYPS RDYS VDDS 0 sg13g2_inv_1
XBYPB BYPBS BYPS VDDS 0 sg13g2_inv_1
xcore VDDS 0 GATES X1S X2S VRAWS ENS ENBS CLAMPS eg_core
xamp VDDS 0 X2S X1S GATES GATES ENS ENBS eg_amp
xstart VDDS 0 X1S GATES ALIVES ENS ENBS eg_startup
xsup VDDS 0 GATES ALIVES GOODS ENS ENBS eg_supervisor
xfilt 0 VRAWS VREFS BYPS BYPBS CLAMPS eg_filter
xpd_buffer PDBS PD VDDS 0 sg13g2_buf_1
xclk_buffer CLKBS CLK VDDS 0 sg13g2_buf_1
xgood_buffer GOODBS GOODS VDDS 0 sg13g2_buf_1
xready_buffer READYS RDYS VDDS 0 sg13g2_buf_2
CLS VREFS 0 2p
CRS READYS 0 20f
.probe i(xcore,1) i(xamp,1) i(xstart,1) i(xsup,1) i(xenb,3) i(xen,3) i(xclamp,3) i(xbyp,3) i(xbypb,3)
.probe i(xpd_buffer,3) i(xclk_buffer,3) i(xgood_buffer,3) i(xready_buffer,3)

.control
tran 10n 20u
meas tran idd_avg avg i(vdd) from = 10u to = 20u
meas tran vref_max_v max v(vref) from = 10u to = 20u
let idd_na = -idd_avg * 1e9
print idd_na

* split by block
meas tran core_avg avg xcore:vdd#branch from = 10u to = 20u
meas tran amp_avg avg xamp:vdd#branch from = 10u to = 20u
meas tran startup_avg avg xstart:vdd#branch from = 10u to = 20u
meas tran supervisor_avg avg xsup:vdd#branch from = 10u to = 20u
meas tran enb_avg avg xenb:vdd#branch from = 10u to = 20u
meas tran en_avg avg xen:vdd#branch from = 10u to = 20u
meas tran clamp_avg avg xclamp:vdd#branch from = 10u to = 20u
meas tran byp_avg avg xbyp:vdd#branch from = 10u to = 20u
meas tran bypb_avg avg xbypb:vdd#branch from = 10u to = 20u
meas tran pd_buffer_avg avg xpd_buffer:vdd#branch from = 10u to = 20u
meas tran clk_buffer_avg avg xclk_buffer:vdd#branch from = 10u to = 20u
meas tran good_buffer_avg avg xgood_buffer:vdd#branch from = 10u to = 20u
meas tran ready_buffer_avg avg xready_buffer:vdd#branch from = 10u to = 20u
meas tran split_avg avg i(vdds) from = 10u to = 20u
let core_na = core_avg * 1e9
let amp_na = amp_avg * 1e9
let startup_na = startup_avg * 1e9
let supervisor_na = supervisor_avg * 1e9
let enables_na = (enb_avg + en_avg + clamp_avg + byp_avg + bypb_avg) * 1e9
let buffers_na = (pd_buffer_avg + clk_buffer_avg + good_buffer_avg + ready_buffer_avg) * 1e9
let split_na = -split_avg * 1e9
print core_na amp_na startup_na supervisor_na enables_na buffers_na split_na
if abs(split_na - idd_na) > 0.02 * idd_na
  echo "Error: the split by block does not add up to the macro's current"
end
.endc
.end
