Aarix bias start-up from power-down release and from a supply ramp
.include ../blocks/bias.spice
.include ../blocks/amplifier.spice
.include ../blocks/shaper.spice
.param vdd=1.2 vddd=1.2
* ramp=0: supplies steady, bias_en rises at 2 us; ramp=1: supplies ramp from 0 in 1 us with bias_en high
.param ramp=0 release=2u
* Gear integration, because trapezoidal steps rang by 20% on the ammeter current at ss_cold.
.options method=gear

vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vddd vddd 0 pwl(0 {vddd*(1-ramp)} 1u {vddd})
vbench bench 0 pwl(0 {vddd*(1-ramp)} 1u {vddd})

* control inputs through kit buffers on the bench supply
vbias_en bias_en_drive 0 pwl(0 0 {release} 0 {release+1n} {vddd})
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
xbuffer_settle settle 0 bench 0 sg13g2_buf_1
xbuffer_inject inject 0 bench 0 sg13g2_buf_1

vcal vcal_drive 0 0
rcal vcal_drive vcal 1k
cdetector in 0 10p

* the bias loaded by the blocks that it feeds, with ammeters on its core and hold outputs
xbias vrep vgf ib_core_out ib_shaper_out ib_hold_out bias_en vdd vddd 0 bias
vmeter_core ib_core_out ib_core 0
vmeter_shaper ib_shaper_out ib_shaper 0
vmeter_hold ib_hold_out ib_hold 0
xamplifier in csa_out csa_out vcal vrep vgf ib_core ib_hold bias_en settle inject vdd vddd 0 amplifier
xshaper csa_out sh_out sh_out out out_ref vgf ib_shaper bias_en settle vdd vddd 0 shaper
cload out 0 200f
cload_ref out_ref 0 200f

.control
save i(vmeter_core) i(vmeter_hold)
alterparam ramp=0
alterparam release=2u
reset
tran 1n 5u 0 2n
wrdata startup_release.txt i(vmeter_core)
wrdata hold_release.txt i(vmeter_hold)
alterparam ramp=1
alterparam release=1p
reset
tran 1n 4u 0 2n
wrdata startup_ramp.txt i(vmeter_core)
wrdata hold_ramp.txt i(vmeter_hold)
.endc
.end
