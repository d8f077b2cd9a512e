* Aarix bias: beta-multiplier reference, 10 uA outputs and vgf for the triode feedback

.subckt bias vrep vgf ib_core ib_shaper ib_hold bias_en vdd vddd vss

* enable level shifter
XMinvn en_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMinvp en_b bias_en vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xshift_en bias_en en_b en_hv en_hv_b vdd vss level_shift

* beta multiplier, 3.9 uA a branch
XMN1 beta_n beta_n vss vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ gm/ID 23, 1 um table
XMN2 beta_drain beta_n beta_source vss sg13_lv_nmos w=80u l=1u ng=8 as=12p ad=12p ps=100u pd=100u $ K = 8, gm/ID 30
XR1 beta_source vss vss rppd w=0.5u l=40u
XMP1 beta_n beta_p vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ gm/ID 9, 2 um table
XMP2 beta_p beta_p vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=0.6p ad=0.6p ps=5.2u pd=5.2u
* At ff_hot a powered-down XMN2 would leak about 1 uA with vdd on its drain, so its drain is cut
XMX beta_drain en_hv beta_p vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* start-up
XMS1 startup en_hv_b vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 0.3 uA pull-up
XMS2 startup beta_n vss vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ copy of XMN1
XMS3 startup en_hv_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMS4 beta_p startup beta_n vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* vgs over rppd
* The beta current rises about 40% from tt to ff_hot and this one falls about 20%, so the outputs
* take 36% from the first and 64% from the second and stay within 2% over the corners.
XMP3 ctat_gate beta_p vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=0.6p ad=0.6p ps=5.2u pd=5.2u
XMA ctat_gate ctat_source vss vss sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ gm/ID 23, 1 um table
XMB ctat_p ctat_gate ctat_source vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ follower, gm/ID 17
XR2 ctat_source vss vss rppd w=0.5u l=200u
XMP4 ctat_p ctat_p vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=0.6p ad=0.6p ps=5.2u pd=5.2u $ gm/ID 11, 2 um table

* output mirrors
XMO1 ib_core beta_p vdd vdd sg13_lv_pmos w=3.75u l=2u ng=4 as=0.56p ad=0.56p ps=5u pd=5u
XMO2 ib_core ctat_p vdd vdd sg13_lv_pmos w=12u l=2u ng=8 as=1.8p ad=1.8p ps=14.4u pd=14.4u
XMO3 ib_shaper beta_p vdd vdd sg13_lv_pmos w=3.75u l=2u ng=4 as=0.56p ad=0.56p ps=5u pd=5u
XMO4 ib_shaper ctat_p vdd vdd sg13_lv_pmos w=12u l=2u ng=8 as=1.8p ad=1.8p ps=14.4u pd=14.4u

* vgf generator
* The replica is 16 Rf units in parallel at 16 nA, so each carries 1 nA. A single unit at 1 nA
* could not slew the 26 unit gates on vgf and took over 40 us to settle after enable.
XMV1 ptat_1 beta_p vdd vdd bias_pmos_stack
XMV2 ptat_2 beta_p ptat_1 vdd bias_pmos_stack
XMV3 generator_n beta_p ptat_2 vdd bias_pmos_stack
XMV4 ctat_1 ctat_p vdd vdd bias_pmos_stack
XMV5 ctat_2 ctat_p ctat_1 vdd bias_pmos_stack
XMV6 generator_n ctat_p ctat_2 vdd bias_pmos_stack
XMV7 generator_n generator_n vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.3p ad=0.3p ps=4.4u pd=4.4u $ gm/ID 28, 62 nA
XMV8 vgf sink_gate vss vss sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ one finger of XMV7
XMV9 sink_gate en_hv generator_n vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMU vgf vgf unit_source vdd sg13_lv_pmos w=16u l=10u ng=16 as=2.4p ad=2.4p ps=20u pd=20u
XMW unit_source en_hv_b vrep vdd sg13_lv_pmos w=2u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* power-down clamps
* An NMOS on vgf leaks nanoamperes at ff_hot, so vgf is parked low by turning XMV8 fully on instead
XMC1 beta_p en_hv vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC2 ctat_p en_hv vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC3 beta_n en_hv_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMC4 ctat_gate en_hv_b vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC5 generator_n en_hv_b vss vss sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMC6 sink_gate en_hv vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* always-on hold current
Xhold_reference ib_hold vdd vss hold_reference

* wire loads
cw_ib_core ib_core vss 20f
cw_ib_shaper ib_shaper vss 20f
cw_vgf vgf vss 30f
.ends bias

* eight series units, 1/64 of a 4 um wide XMP2
.subckt bias_pmos_stack d g s b
XM1 d g n1 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM2 n1 g n2 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM3 n2 g n3 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM4 n3 g n4 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM5 n4 g n5 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM6 n5 g n6 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM7 n6 g n7 b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM8 n7 g s b sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends bias_pmos_stack
