* Aarix shaper: pole-zero-cancelled CR-RC stage and output follower

.subckt shaper csa_out sh_out sh_fb out out_ref vgf ib_shaper bias_en settle vdd vddd vss

* input network
XRs csa_out a vss rppd w=0.5u l=94.3u
XC1 a b cap_cmim w=54.1u l=54.1u
* Rpz is 17 units of the Rf device on vgf, not the 25 that C1/Cf would give. The charge amplifier's
* feedback pole lies at Rf (Cf + Cin/A), where Cin holds the detector, M1 and its Miller-multiplied Cgd, so
* with the single load's lower loop gain its time constant is about 1.5 times Rf Cf.
* While powered down vgf is low and Rpz fully on, which would tie csa_out through Rs to b at vdd and pull
* the held input of the charge amplifier through Rf. The transmission gate opens that path.
XMpz a vgf pz_switch vdd sg13_lv_pmos w=17u l=10u ng=17 as=3p ad=3p ps=8u pd=8u
XMpz_n pz_switch en_hv b vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMpz_p pz_switch en_hv_b b vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* feedback
XR2 sh_fb b vss rppd w=0.5u l=600u
XC2 sh_fb b cap_cmim w=21.5u l=21.5u

* Pulls b towards vdd so that sh_out rests 0.09 to 0.14 V below b, which keeps
* the 16 fC peak clear of the load at ff_hot.
XRb vdd b vss rppd w=0.5u l=2040u

* amplifier
* The input device sets the DC level of b, which must stay within a few millivolts of a (csa_out), or Rpz
* carries an offset current. csa_out moves against in with M1's gate current through Rf (-5 mV at tt,
* +10 mV at ff_hot). At 0.2 um the threshold of XMin falls faster towards ff_hot than that of M1, which
* follows this shift and holds a - b within 5 mV at the three corners.
XMin fold b vdd vdd sg13_lv_pmos w=158.4u l=0.2u ng=24 as=23.8p ad=23.8p ps=172u pd=172u $ 0.51 uA/um
XMsink fold sink_gate vss vss sg13_lv_nmos w=27u l=1u ng=10 as=4.8p ad=4.05p ps=36u pd=33u $ 100 uA, gm/ID 11.6, 1 um table
XMcas sh_out vcas fold vss sg13_lv_nmos w=50u l=0.5u ng=10 as=7.5p ad=7.5p ps=56u pd=56u $ 20 uA, gm/ID 26, 0.5 um table
XMload sh_out pbias vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=10.8p ad=9.6p ps=75u pd=72u $ 20 uA, gm/ID 17, 1 um table
XCc sh_out vss cap_cmim w=18.24u l=18.24u

* source follower
XMsf vdd sh_out out vss sg13_lv_nmos w=100u l=0.5u ng=10 as=18p ad=15p ps=124u pd=106u $ 20 uA, gm/ID 28, 0.5 um table
XMfsink out sink_bias sink_foot vss sg13_lv_nmos w=40u l=2u ng=8 as=6.6p ad=6p ps=48.6u pd=44u $ gm/ID 18 for a 0.11 V knee at ss_cold, 2 um table
* While powered down sh_out follows b to vdd and out rises to about 1.2 V. The
* footer stacks a second off device under the sink, which alone leaks about
* 0.45 uA at ff_hot. A switch in the follower drain does not help, because the
* full supply then sits across the follower gate and tunnels as much.
XMfoot sink_foot en_hv vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.5p ps=14.6u pd=11u

* output filter
* The follower's own noise is white up to its bandwidth into the load, which adds more than the shaper
* itself at ff_hot. About 3.7 pF at out limits it to about 20 MHz.
XCo out vss cap_cmim w=50u l=50u

* bias from ib_shaper
* The sink gate is filtered at 6.4 kHz, because the noise of the bias block reaches the input mostly through
* this gate. The filter is bypassed while settle is high and tied to the diode while powered down.
XRfs ib_shaper sink_gate vss rhigh w=0.5u l=1700u
XCfs sink_gate vss cap_cmim w=58u l=58u
XMfs sink_gate settle ib_shaper vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMfd sink_gate en_hv_b ib_shaper vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMref ib_shaper ib_shaper vss vss sg13_lv_nmos w=2.5u l=1u as=0.75p ad=0.75p ps=5.6u pd=5.6u $ 4 uA/um, 0.36 V at tt and 0.33 V at ff_hot
XMpleg pbias ib_shaper vss vss sg13_lv_nmos w=0.95u l=2u as=0.29p ad=0.29p ps=2.5u pd=2.5u
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMsleg sink_bias pbias vdd vdd sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMsdiode sink_bias sink_bias vss vss sg13_lv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMcleg vcas pbias vdd vdd sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* Replica of the cascode at its own density over 2.5 uA into 92 kOhm, so fold
* sits near 0.25 V at every corner.
XMcdiode vcas vcas fold_replica vss sg13_lv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XRfold fold_replica vss vss rppd w=0.5u l=205u

* power-down ties
XMtie b en_hv vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMnoff ib_shaper en_hv_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMpoff pbias en_hv vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* level shifter to vdd
XMinvp en_b bias_en vddd vddd sg13_lv_pmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinvn en_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xshift_en bias_en en_b en_hv en_hv_b vdd vss level_shift

* rest-level reference
* A copy of the amplifier and the follower with no signal, for the discriminator's threshold. XMin_ref runs at
* XMin's length and current density on one finger of XMsink, with two fingers of XMcas as its cascode so that
* its drain sits near fold. Rb_ref and R2_ref keep the ratio of Rb and R2 at a sixth of their length, so sh_ref
* lies as far below b_ref as sh_out below b. Cref_sh ties sh_ref to vdd, because the rest level follows vdd at
* every frequency, and it halves out_ref's noise.
* The sink's power-down switch sits in its drain, where the cascode's second finger takes up its drop; in the
* source it would cut the sink's current by a seventh. The switch and the footer are narrow to keep the copy's
* leakage near 10 nA at ff_hot.
* Mismatch samples are drawn in netlist order, so the copy stays last and leaves every other device's draw.
XMin_ref fold_ref b_ref vdd vdd sg13_lv_pmos w=15.2u l=0.2u ng=2 as=2.3p ad=2.3p ps=16.6u pd=16.6u
XMsink_ref sink_top_ref sink_gate vss vss sg13_lv_nmos w=2.7u l=1u as=0.81p ad=0.81p ps=5.8u pd=5.8u
XMsink_switch_ref fold_ref en_hv sink_top_ref vss sg13_lv_nmos w=1.35u l=0.5u as=0.4p ad=0.4p ps=3.3u pd=3.3u
XMcas_ref sh_ref vcas fold_ref vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XRb_ref vdd b_ref vss rppd w=0.5u l=340u
XR2_ref sh_ref b_ref vss rppd w=0.5u l=100u
XCref_sh sh_ref vdd cap_cmim w=30u l=30u
XMsf_ref vdd sh_ref out_ref vss sg13_lv_nmos w=11.25u l=0.5u as=3.4p ad=3.4p ps=23.1u pd=23.1u
XMfsink_ref out_ref sink_bias ref_foot vss sg13_lv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMfoot_ref ref_foot en_hv vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCref_out out_ref vss cap_cmim w=17u l=17u

* wire loads
cw_a a vss 10f
cw_b b vss 10f
cw_fold fold vss 10f
cw_sh_out sh_out vss 20f
cw_sh_fb sh_fb vss 10f
cw_out out vss 30f
cw_out_ref out_ref vss 20f
cw_ib_shaper ib_shaper vss 20f
cw_sink_gate sink_gate vss 10f

.ends shaper
