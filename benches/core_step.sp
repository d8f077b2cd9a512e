Aarix core alone: charge amplifier step at csa_out for 4 fC at 10 pF
.include ../blocks/bias.spice
.include ../blocks/hold_reference.spice
.include ../blocks/core_bias.spice
.include ../blocks/level_shift.spice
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

* bias and gate levels as in the channel, feedback closed on csa_out
xbias vrep vgf ib_core ib_shaper ib_hold bias_en vdd vddd 0 bias
xcore_bias ib_core bias_en settle inject nbias_f ncas_f pbias_f en_hv en_hv_b settle_hv_b inject_b
+ vdd vddd 0 core_bias
xcore in csa_out csa_out vcal vrep vgf nbias_f ncas_f pbias_f ib_hold en_hv en_hv_b settle settle_hv_b
+ inject inject_b vdd 0 core

* shaper input network as the load, its amplifier input held near its resting level
xrs csa_out a 0 rppd w=0.5u l=94.3u
xc1 a b cap_cmim w=54.1u l=54.1u
vb b_drive 0 {vdd-0.45}
rb b_drive b 1k
rshaper_bias ib_shaper 0 10k

* detector and a 10 ns charge pulse at 1 us
cdetector in 0 10p
icharge 0 in pulse(0 {charge*1e-15/10n} 1u 1n 1n 9n 1)

.control
save v(csa_out)
tran 1n 1.6u 0 2n
meas tran rest find v(csa_out) at=0.99u
meas tran low min v(csa_out) from=1u to=1.6u
meas tran late find v(csa_out) at=1.6u
let csa_step_mv_per_fc = (rest - low) * 1e3 / 4
let csa_late_mv_per_fc = (rest - late) * 1e3 / 4
print csa_step_mv_per_fc csa_late_mv_per_fc
.endc
.end
