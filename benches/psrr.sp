Aarix supply rejection: ripple on vdd at the output, with the detector returned to vdd
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param charge=4

vdd vdd 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* control inputs through kit buffers on the bench supply
vbias_en bias_en_drive 0 {vddd}
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
vsettle settle_drive 0 0
xbuffer_settle settle settle_drive bench 0 sg13g2_buf_1
vinject inject_drive 0 0
xbuffer_inject inject inject_drive bench 0 sg13g2_buf_1

* calibration line at rest
vcal vcal_drive 0 0
rcal vcal_drive vcal 1k

* detector of 10 pF returned to vdd, and a 10 ns charge pulse at 1 us
cdetector in vdd 10p
icharge 0 in pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

* The charge gain that converts the ripple into electrons comes from the 4 fC pulse of the transient, in
* the same run as the ac sweep. A discriminator sees out against out_ref, so both are written.
.control
save v(out) v(out_ref)
tran 1n 3u 0 2n
wrdata pulse.txt v(out)
wrdata rest.txt v(out) v(out_ref)
ac dec 40 1k 100meg
let ripple = mag(v(out))
wrdata ripple.txt ripple
let ripple_ref = mag(v(out) - v(out_ref))
wrdata ripple_ref.txt ripple_ref
.endc
.end
