Aarix charge injection against a 4 fC current pulse at 10 pF
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param charge=4

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* control inputs through kit buffers on the bench supply; test mode selects injection
vbias_en bias_en_drive 0 {vddd}
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
vsettle settle_drive 0 0
xbuffer_settle settle settle_drive bench 0 sg13g2_buf_1
vinject inject_drive 0 {vddd}
xbuffer_inject inject inject_drive bench 0 sg13g2_buf_1

* calibration step of 160 mV at 4 us, 10 ns edge, through 1 kOhm
vcal vcal_drive 0 pwl(0 0 4u 0 4.01u 0.16)
rcal vcal_drive vcal 1k

* detector and the reference current pulse at 1 us
cdetector in 0 10p
icharge 0 in pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

.control
save v(out)
tran 1n 6u 0 2n
wrdata inject.txt v(out)
.endc
.end
