Aarix gain memory: 4 fC 2 us after 16 fC at 10 pF, and each pulse alone
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param first=16 second=4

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

* detector, a 10 ns charge pulse at 1 us and another at 3 us
cdetector in 0 10p
icharge_first 0 in pulse(0 {first*1e-15/10n} 1u 1n 1n 9n 1)
icharge_second 0 in pulse(0 {second*1e-15/10n} 3u 1n 1n 9n 1)

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

* Every run is put on the same 1 ns grid, so the post can subtract them point by point.
.control
save v(out)
tran 1n 5u 0 2n
linearize v(out)
wrdata pileup_both.txt v(out)

alterparam second=0
reset
tran 1n 5u 0 2n
linearize v(out)
wrdata pileup_first.txt v(out)

alterparam first=0
alterparam second=4
reset
tran 1n 5u 0 2n
linearize v(out)
wrdata pileup_second.txt v(out)
.endc
.end
