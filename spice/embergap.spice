* Embergap macro: the core loop, the analog top and the whole macro with its sequencer

* The analog part with the amplifier's output brought out as AOUT. eg_analog
* ties AOUT to GATE, and the loop bench opens the loop between the two.
* READY comes from the sequencer and opens the output filter's bypass.
.subckt eg_loop VDD VSS PD RELEASE READY VREF GOOD AOUT GATE

* enables and clamp drive
XENB ENB PD VDD VSS sg13g2_buf_1
XEN EN PD VDD VSS sg13g2_inv_1
XCLAMP CLAMP RELEASE VDD VSS sg13g2_inv_1

* bypass drive: BYP high closes the bypass while READY is low, and BYPB drives
* its dummy the other way
XBYP BYP READY VDD VSS sg13g2_inv_1
XBYPB BYPB BYP VDD VSS sg13g2_inv_1

* leaves
xcore VDD VSS GATE X1 X2 VRAW EN ENB CLAMP eg_core
xamp VDD VSS X2 X1 AOUT GATE EN ENB eg_amp
xstart VDD VSS X1 GATE ALIVE EN ENB eg_startup
xsup VDD VSS GATE ALIVE GOOD EN ENB eg_supervisor
xfilt VSS VRAW VREF BYP BYPB CLAMP eg_filter

.ends eg_loop


.subckt eg_analog VDD VSS PD RELEASE READY VREF GOOD
xloop VDD VSS PD RELEASE READY VREF GOOD GATE GATE eg_loop
.ends eg_analog


.subckt embergap VDD VSS PD CLK VREF READY

xanalog VDD VSS PD_BUF RELEASE READY_SEQ VREF GOOD eg_analog

* Boundary buffers
xpd_buffer    PD_BUF    PD        VDD VSS sg13g2_buf_1
xclk_buffer   CLK_BUF   CLK       VDD VSS sg13g2_buf_1
xgood_buffer  GOOD_BUF  GOOD      VDD VSS sg13g2_buf_1
xready_buffer READY     READY_SEQ VDD VSS sg13g2_buf_2

* Sequencer
* The bridges are referenced to node 0, so VSS must sit at ground.
aseq_in  [GOOD_BUF PD_BUF CLK_BUF] [good_d pd_d clk_d] eg_seq_adc
aseq     [good_d pd_d clk_d] [ready_d release_d] eg_seq_logic
aseq_out [ready_d release_d] [READY_SEQ RELEASE] eg_seq_dac

.model eg_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model eg_seq_logic d_cosim simulation="$ROOT/build/cosim/eg_seq_cosim.so"
* The default 1.0 V high level leaves the kit cells behind the bridge in
* crowbar current at 1.32 V, so the bridge swings the full supply.
.model eg_seq_dac dac_bridge out_low=0 out_high={vdd}

.ends embergap
