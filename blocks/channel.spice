* Aarix channel: bias, charge amplifier with injection, shaper
.include amplifier.spice

.subckt channel in out out_ref vcal bias_en settle inject vdd vddd vss
xbias vrep vgf ib_core ib_shaper ib_hold bias_en vdd vddd vss bias
xamplifier in csa_out csa_out vcal vrep vgf ib_core ib_hold bias_en settle inject vdd vddd vss amplifier
xshaper csa_out sh_out sh_out out out_ref vgf ib_shaper bias_en settle vdd vddd vss shaper

* wire loads between the blocks, about 100 um of Metal2 each
cw_csa_out csa_out vss 10f
cw_vgf vgf vss 10f
cw_vrep vrep vss 8f
cw_ib_core ib_core vss 8f
cw_ib_shaper ib_shaper vss 8f
cw_ib_hold ib_hold vss 8f
cw_bias_en bias_en vss 6f
cw_settle settle vss 6f
cw_inject inject vss 6f
.ends channel
