Aarix input hold: the powered-down input level against the active one
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
venable bias_en 0 {vddd}
vsettle settle 0 0
vinject inject 0 0
vcal vcal 0 0
cdetector in 0 10p

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel

.control
op
let active = v(in)
alter venable dc=0
op
let held = v(in)
* hold_offset_mv is the step that the input makes at wake-up, positive when the held level lies above the active one
let hold_offset_mv = (held - op1.active) * 1e3
let input_active_v = op1.active
print input_active_v hold_offset_mv
.endc
.end
