Aarix linearity: 0.5 to 16 fC at 10 pF
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param charge=4

vdd vdd 0 {vdd}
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

* detector and a 10 ns charge pulse at 1 us
cdetector in 0 10p
icharge 0 in pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

.control
save v(out) v(xchannel.sh_out) v(xchannel.csa_out)
foreach q 0.5 1 2 4 8 12 16
  alterparam charge=$q
  reset
  tran 1n 3u 0 2n
  set waveform = inl_{$q}.txt
  wrdata $waveform v(out)
end
meas tran sh_out_16fc_v max v(xchannel.sh_out) from=1u to=3u
meas tran csa_out_16fc_v min v(xchannel.csa_out) from=1u to=3u
.endc
.end
