Aarix equivalent noise charge at 0, 10 and 20 pF
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param charge=4 cdetector=10p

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
cdetector in 0 {cdetector}
icharge 0 in dc 0 ac 1 pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

* The gain comes from a transient at each capacitance, the noise from .noise integrated from 100 Hz to 1 GHz.
.control
save v(out)

alterparam cdetector=0
reset
tran 1n 3u 0 2n
meas tran base_0pf avg v(out) from=0.8u to=1u
meas tran top_0pf max v(out) from=1u to=3u
let amp_0pf = top_0pf - base_0pf
print amp_0pf
noise v(out) icharge dec 20 100 1g
let noise_0pf = onoise_total
print noise_0pf

alterparam cdetector=10p
reset
tran 1n 3u 0 2n
meas tran base_10pf avg v(out) from=0.8u to=1u
meas tran top_10pf max v(out) from=1u to=3u
let amp_10pf = top_10pf - base_10pf
print amp_10pf
noise v(out) icharge dec 20 100 1g
let noise_10pf = onoise_total
print noise_10pf

alterparam cdetector=20p
reset
tran 1n 3u 0 2n
meas tran base_20pf avg v(out) from=0.8u to=1u
meas tran top_20pf max v(out) from=1u to=3u
let amp_20pf = top_20pf - base_20pf
print amp_20pf
noise v(out) icharge dec 20 100 1g
let noise_20pf = onoise_total
print noise_20pf
.endc
.end
