* Loop gain at a break between AOUT (driver) and GATE (loads), probed by VINJ and IINJ
.control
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
meas ac unity_hz when t_db = 0 fall = 1
meas ac phase_at_unity find t_deg at = unity_hz
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg
.endc
