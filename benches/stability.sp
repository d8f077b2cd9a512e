Aarix loop gains of the charge amplifier and the shaper amplifier
.include ../blocks/bias.spice
.include ../blocks/amplifier.spice
.include ../blocks/shaper.spice
.param vdd=1.2 vddd=1.2
.param detector_pf=10 settle_level=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* control inputs through kit buffers on the bench supply
vbias_en bias_en_drive 0 {vddd}
xbuffer_bias_en bias_en bias_en_drive bench 0 sg13g2_buf_1
vsettle settle_drive 0 {settle_level*vddd}
xbuffer_settle settle settle_drive bench 0 sg13g2_buf_1
vinject inject_drive 0 0
xbuffer_inject inject inject_drive bench 0 sg13g2_buf_1

vcal vcal_drive 0 0
rcal vcal_drive vcal 1k
cdetector in 0 {detector_pf*1p}

* The channel with both loops opened by Middlebrook probes: csa_x and sh_x are the amplifier outputs,
* csa_y and sh_y the feedback nodes.
xbias vrep vgf ib_core ib_shaper ib_hold bias_en vdd vddd 0 bias
xamplifier in csa_x csa_y vcal vrep vgf ib_core ib_hold bias_en settle inject vdd vddd 0 amplifier
xshaper csa_x sh_x sh_y out out_ref vgf ib_shaper bias_en settle vdd vddd 0 shaper
vprobe_csa csa_y csa_x dc 0 ac 0
iprobe_csa 0 csa_x dc 0 ac 0
vprobe_sh sh_y sh_x dc 0 ac 0
iprobe_sh 0 sh_x dc 0 ac 0
cload out 0 200f
cload_ref out_ref 0 200f

* wire loads of the channel
cw_csa_out csa_x 0 10f
cw_vgf vgf 0 10f
cw_vrep vrep 0 8f

* Tv = -v(x)/v(y) with the series voltage injected, Ti = i(into x)/i(into y) with the current injected.
* The charge amplifier runs open (settle low) and with the settle switch closed, at 0, 10 and 20 pF.
.control
foreach pf 0 10 20
  alterparam detector_pf=$pf
  alterparam settle_level=0
  reset
  alter vprobe_csa acmag=1
  alter iprobe_csa acmag=0
  ac dec 20 1k 10g
  let tvr = real(-v(csa_x)/v(csa_y))
  let tvi = imag(-v(csa_x)/v(csa_y))
  wrdata csa_open_tv_$pf tvr tvi
  alter vprobe_csa acmag=0
  alter iprobe_csa acmag=1
  ac dec 20 1k 10g
  let tir = real((1 + i(vprobe_csa))/(-i(vprobe_csa)))
  let tii = imag((1 + i(vprobe_csa))/(-i(vprobe_csa)))
  wrdata csa_open_ti_$pf tir tii
end

foreach pf 0 10 20
  alterparam detector_pf=$pf
  alterparam settle_level=1
  reset
  alter vprobe_csa acmag=1
  alter iprobe_csa acmag=0
  ac dec 20 1k 10g
  let tvr = real(-v(csa_x)/v(csa_y))
  let tvi = imag(-v(csa_x)/v(csa_y))
  wrdata csa_settle_tv_$pf tvr tvi
  alter vprobe_csa acmag=0
  alter iprobe_csa acmag=1
  ac dec 20 1k 10g
  let tir = real((1 + i(vprobe_csa))/(-i(vprobe_csa)))
  let tii = imag((1 + i(vprobe_csa))/(-i(vprobe_csa)))
  wrdata csa_settle_ti_$pf tir tii
end

foreach pf 10
  alterparam detector_pf=$pf
  alterparam settle_level=0
  reset
  alter vprobe_sh acmag=1
  alter iprobe_sh acmag=0
  ac dec 20 1k 10g
  let tvr = real(-v(sh_x)/v(sh_y))
  let tvi = imag(-v(sh_x)/v(sh_y))
  wrdata shaper_open_tv_$pf tvr tvi
  alter vprobe_sh acmag=0
  alter iprobe_sh acmag=1
  ac dec 20 1k 10g
  let tir = real((1 + i(vprobe_sh))/(-i(vprobe_sh)))
  let tii = imag((1 + i(vprobe_sh))/(-i(vprobe_sh)))
  wrdata shaper_open_ti_$pf tir tii
end
.endc
.end
