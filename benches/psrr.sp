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

* A second channel whose charge amplifier rejects the ripple completely: its shaper's input follows vdd at
* csa_out's rest level (the amplifier's offset from vdd held by a 1e9 s low-pass). out - out_ref there is what
* the shaper and the reference leave on their own.
cdetector_quiet in_quiet vdd 10p
xbias_quiet vrep_quiet vgf_quiet ib_core_quiet ib_shaper_quiet ib_hold_quiet bias_en vdd vddd 0 bias
xamplifier_quiet in_quiet csa_rest csa_rest vcal vrep_quiet vgf_quiet ib_core_quiet ib_hold_quiet bias_en settle
+ inject vdd vddd 0 amplifier
erest_offset offset 0 csa_rest vdd 1
rrest offset offset_held 1g
crest offset_held 0 1
equiet csa_quiet vdd offset_held 0 1
xshaper_quiet csa_quiet sh_quiet sh_quiet out_quiet out_ref_quiet vgf_quiet ib_shaper_quiet bias_en settle vdd vddd 0
+ shaper
cload_quiet out_quiet 0 200f
cload_ref_quiet out_ref_quiet 0 200f

* The charge gain that converts the ripple into electrons comes from the 4 fC pulse of the transient, in
* the same run as the ac sweep. A discriminator sees out against out_ref, so both are written.
.control
save v(out) v(out_ref) v(out_quiet) v(out_ref_quiet)
tran 1n 3u 0 2n
wrdata pulse.txt v(out)
wrdata rest.txt v(out) v(out_ref)
ac dec 40 1k 100meg
let ripple = mag(v(out))
wrdata ripple.txt ripple
let ripple_ref = mag(v(out) - v(out_ref))
wrdata ripple_ref.txt ripple_ref
let ripple_shaper = mag(v(out_quiet) - v(out_ref_quiet))
wrdata ripple_shaper.txt ripple_shaper
.endc
.end
