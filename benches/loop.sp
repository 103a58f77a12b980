* Embergap loop: core loop gain at GATE by voltage and current injection
.include ../spice/embergap.spice

VDD VDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 100
XENB ENB PD VDD 0 sg13g2_buf_1
XEN EN PD VDD 0 sg13g2_inv_1

* eg_analog with the probe between the amplifier output and every gate on GATE
xcore VDD 0 GATE X1 X2 VREF EN ENB 0 eg_core
xamp VDD 0 X2 X1 AOUT GATE EN ENB eg_amp
xstart VDD 0 X1 GATE ALIVE EN ENB eg_startup
xsup VDD 0 GATE ALIVE GOOD EN ENB eg_supervisor
CL VREF 0 2p

* probe
VINJ GATE AOUT DC 0 AC 1
IINJ 0 GATE DC 0 AC 0

* node resistances with GATE held
CBRK GATE 0 1e-18
IX1 0 X1 DC 0 AC 0
IX2 0 X2 DC 0 AC 0
IMIR 0 xamp.diode DC 0 AC 0

.control
op
let r1_drop_v = v(x2) - v(xcore.e2)
print r1_drop_v
if r1_drop_v < 0.03
  echo "Error: core off its working point, drop across R1 below 30 mV"
end

ac dec 40 1 1g
let tv = -v(aout) / v(gate)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let ti = i(vinj) / (1 - i(vinj))

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let dc_gain_db = t_db[0]
let dc_phase_deg = t_deg[0]
print dc_gain_db dc_phase_deg
if abs(dc_phase_deg) > 90
  echo "Error: loop phase of 180 degrees at DC, the feedback is positive"
end
meas ac unity_hz when t_db = 0 fall = 1
meas ac phase_at_unity find t_deg at = unity_hz
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg

alter @iinj[acmag] = 0
alter cbrk = 1
alter @ix1[acmag] = 1
ac lin 1 10 10
let r_x1_kohm = mag(v(x1)) / 1e3
print r_x1_kohm
alter @ix1[acmag] = 0
alter @ix2[acmag] = 1
ac lin 1 10 10
let r_x2_kohm = mag(v(x2)) / 1e3
print r_x2_kohm
alter @ix2[acmag] = 0
alter @imir[acmag] = 1
ac lin 1 10 10
let r_mirror_kohm = mag(v(xamp.diode)) / 1e3
print r_mirror_kohm
.endc
.end
