Aarix headroom of the signal path at rest
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2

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

cdetector in 0 10p
xchannel in out out_ref vcal bias_en settle inject vdd vddd 0 channel
cload out 0 200f
cload_ref out_ref 0 200f

* The core is simulated from its extraction, whose devices are renumbered, so each device of the signal path
* gets a copy here with its four terminals driven from the channel's nodes. The copy's saturation voltage is
* the device's, and nothing loads the channel. Inner nodes of the drawn core carry the extraction's flattened
* names (xcsa_fold for xcsa.fold).
.subckt headroom_nmos d g s b w=1u l=1u ng=1
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xreplica drain gate source bulk sg13_lv_nmos w={w} l={l} ng={ng}
.ends headroom_nmos

.subckt headroom_pmos d g s b w=1u l=1u ng=1
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xreplica drain gate source bulk sg13_lv_pmos w={w} l={l} ng={ng}
.ends headroom_pmos

* charge amplifier
xheadroom_m1 xchannel.xamplifier.xcore.xcsa_fold in vdd vdd headroom_pmos w=2000u l=0.35u ng=160
xheadroom_m2 xchannel.xamplifier.xcore.xcsa_fold xchannel.xamplifier.nbias_f xchannel.xamplifier.xcore.xcsa_sink_foot 0
+ headroom_nmos w=140u l=2.8u ng=14
xheadroom_m3 xchannel.csa_out xchannel.xamplifier.ncas_f xchannel.xamplifier.xcore.xcsa_fold 0 headroom_nmos w=32u l=0.5u ng=4
xheadroom_m4 xchannel.csa_out xchannel.xamplifier.pbias_f vdd vdd headroom_pmos w=128u l=2u ng=16

* shaper amplifier and follower
xheadroom_xmin xchannel.xshaper.fold xchannel.xshaper.b vdd vdd headroom_pmos w=158.4u l=0.2u ng=24
xheadroom_xmsink xchannel.xshaper.fold xchannel.xshaper.sink_gate 0 0 headroom_nmos w=27u l=1u ng=10
xheadroom_xmcas xchannel.sh_out xchannel.xshaper.vcas xchannel.xshaper.fold 0 headroom_nmos w=50u l=0.5u ng=10
xheadroom_xmload xchannel.sh_out xchannel.xshaper.pbias vdd vdd headroom_pmos w=64u l=1u ng=8
xheadroom_xmsf vdd xchannel.sh_out out 0 headroom_nmos w=100u l=0.5u ng=10
xheadroom_xmfsink out xchannel.xshaper.sink_bias xchannel.xshaper.sink_foot 0 headroom_nmos w=40u l=2u ng=8

* The levels are read from a transient at rest, not from op, which turns silently into a transient op when
* it fails. Each device writes headroom_NAME.txt with its Vds (source to drain for PMOS) and the copy's Vdsat.
.control
set nmos = ( m2 m3 xmsink xmcas xmsf xmfsink )
set pmos = ( m1 m4 xmin xmload )
foreach device $nmos
  save v(xheadroom_{$device}.drain) v(xheadroom_{$device}.source) @n.xheadroom_{$device}.xreplica.nsg13_lv_nmos[vdss]
end
foreach device $pmos
  save v(xheadroom_{$device}.drain) v(xheadroom_{$device}.source) @n.xheadroom_{$device}.xreplica.nsg13_lv_pmos[vdss]
end
echo headroom devices: $nmos $pmos
tran 5n 1u
foreach device $nmos
  let vds = v(xheadroom_{$device}.drain) - v(xheadroom_{$device}.source)
  wrdata headroom_{$device}.txt vds @n.xheadroom_{$device}.xreplica.nsg13_lv_nmos[vdss]
end
foreach device $pmos
  let vds = v(xheadroom_{$device}.source) - v(xheadroom_{$device}.drain)
  wrdata headroom_{$device}.txt vds @n.xheadroom_{$device}.xreplica.nsg13_lv_pmos[vdss]
end
.endc
.end
