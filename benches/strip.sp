Aarix on the strip network: nine channels, 4 fC on the central strip
.include ../blocks/channel.spice
.include ../build/strip/strip_network.spice
.param vdd=1.2 vddd=1.2
.param charge=4

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* control inputs through kit buffers on the bench supply
vbias_en bias_en_drive 0 {vddd}
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
xbuffer_settle settle 0 bench 0 sg13g2_buf_1
xbuffer_inject inject 0 bench 0 sg13g2_buf_1
vcal vcal_drive 0 0
rcal vcal_drive vcal 1k

* detector: nine strips with their bias on the backplane, the charge on the centre of strip 5
xstrips s1 s2 s3 s4 s5 s6 s7 s8 s9 q 0 strip_network
icharge 0 q dc 0 ac 1 pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

xchannel1 s1 out1 out_ref1 vcal bias_en settle inject vdd vddd 0 channel
xchannel2 s2 out2 out_ref2 vcal bias_en settle inject vdd vddd 0 channel
xchannel3 s3 out3 out_ref3 vcal bias_en settle inject vdd vddd 0 channel
xchannel4 s4 out4 out_ref4 vcal bias_en settle inject vdd vddd 0 channel
xchannel5 s5 out5 out_ref5 vcal bias_en settle inject vdd vddd 0 channel
xchannel6 s6 out6 out_ref6 vcal bias_en settle inject vdd vddd 0 channel
xchannel7 s7 out7 out_ref7 vcal bias_en settle inject vdd vddd 0 channel
xchannel8 s8 out8 out_ref8 vcal bias_en settle inject vdd vddd 0 channel
xchannel9 s9 out9 out_ref9 vcal bias_en settle inject vdd vddd 0 channel
cload1 out1 0 200f
cload_ref1 out_ref1 0 200f
cload2 out2 0 200f
cload_ref2 out_ref2 0 200f
cload3 out3 0 200f
cload_ref3 out_ref3 0 200f
cload4 out4 0 200f
cload_ref4 out_ref4 0 200f
cload5 out5 0 200f
cload_ref5 out_ref5 0 200f
cload6 out6 0 200f
cload_ref6 out_ref6 0 200f
cload7 out7 0 200f
cload_ref7 out_ref7 0 200f
cload8 out8 0 200f
cload_ref8 out_ref8 0 200f
cload9 out9 0 200f
cload_ref9 out_ref9 0 200f

.control
save v(out5) v(out4)
tran 1n 3u 0 2n
meas tran base_central avg v(out5) from=0.8u to=1u
meas tran top_central max v(out5) from=1u to=3u
meas tran base_neighbour avg v(out4) from=0.8u to=1u
meas tran top_neighbour max v(out4) from=1u to=3u
let amp_central = top_central - base_central
let amp_neighbour = top_neighbour - base_neighbour
print amp_central amp_neighbour
* The noise run needs its own vectors in the save list, or it stops with no data saved.
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(out5) icharge dec 20 100 1g
let noise_central = onoise_total
print noise_central
.endc
.end
