* Aarix charge amplifier

.subckt csa in csa_out fb vrep vgf ib_core bias_en settle vdd vddd vss

* control inverters on vddd
XMinv1n en_b bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv1p en_b bias_en vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv2n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv2p settle_b settle vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* level shifters to vdd
Xshift_en bias_en en_b en_hv en_hv_b vdd vss level_shift
Xshift_settle settle settle_b settle_hv settle_hv_b vdd vss level_shift

* reference diode for the 10 uA from the bias block
* Width trimmed from 1.35 um so that the sink carries 740 uA, because the narrow diode and the
* 10 um sink fingers do not scale by width alone.
XMref ib_core ib_core vss vss sg13_lv_nmos w=1.61u l=2u as=0.48p ad=0.48p ps=4.4u pd=4.4u

* input device, 0.35 uA/um, gm/ID 21 (L 0.5 um table)
XM1 fold in vdd vdd sg13_lv_pmos w=2000u l=0.5u ng=160 as=300p ad=300p ps=2000u pd=2000u

* folding sink, 7.4 uA/um, gm/ID 7 (L 2 um table)
XM2 fold nbias_f vss vss sg13_lv_nmos w=100u l=2u ng=10 as=15p ad=15p ps=110u pd=110u

* cascode, 1.2 uA/um, gm/ID 20 (L 0.5 um table)
XM3 csa_out ncas_f fold vss sg13_lv_nmos w=32u l=0.5u ng=4 as=4.8p ad=4.8p ps=36u pd=36u

* cascoded load, 0.25 uA/um at gm/ID 16 (L 1 um) and gm/ID 20 (L 0.5 um)
XM4 load_mid pbias_f vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=24p ad=24p ps=176u pd=176u
XM5 csa_out pcas load_mid vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=24p ad=24p ps=176u pd=176u

* replica of M1 at 1/16 and its sink
XM1r vrep vrep vdd vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=18.8p ad=18.8p ps=130u pd=130u
XM2r vrep nbias_f vss vss sg13_lv_nmos w=5.85u l=2u as=1.8p ad=1.8p ps=12.8u pd=12.8u

* load bias, 5 uA
* The diode keeps the 10 um finger of M4, because ng changes the mirror ratio by a third.
XM6 pbias ib_core vss vss sg13_lv_nmos w=0.8u l=2u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XM7 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u

* load cascode bias, 5 uA into a long diode
XM8 pcas ib_core vss vss sg13_lv_nmos w=0.8u l=2u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XM9 pcas pcas vdd vdd sg13_lv_pmos w=60u l=10u ng=6 as=9p ad=9p ps=66u pd=66u

* sink cascode bias, 5 uA into a long diode
XM10 ncas pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
XM11 ncas ncas vss vss sg13_lv_nmos w=1.2u l=10u as=0.36p ad=0.36p ps=3u pd=3u

* bias noise filters
* Each filter is bypassed while settle is high, so the gates reach their level within the settle phase.
XRf1 ib_core nbias_f vss rppd w=0.5u l=385u
XMf1 ib_core settle_hv nbias_f vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMc1 vss nbias_f vss vss sg13_lv_nmos w=25u l=25u as=7.5p ad=7.5p ps=51u pd=51u
XRf2 pbias pbias_f vss rppd w=0.5u l=385u
XMf2 pbias settle_hv_b pbias_f vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMc2 vdd pbias_f vdd vdd sg13_lv_pmos w=20u l=20u as=6p ad=6p ps=41u pd=41u
XRf3 ncas ncas_f vss rppd w=0.5u l=385u
XMf3 ncas settle_hv ncas_f vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMc3 vss ncas_f vss vss sg13_lv_nmos w=10u l=10u as=3p ad=3p ps=21u pd=21u

* feedback
XCf in fb cap_cmim w=11.5u l=11.5u
XMrf fb vgf in vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* settle switch
* Both devices are long so that the switch stays near a megaohm at rest. The loop then keeps the
* normal feedback factor at crossover and holds 59 degrees or more with settle high.
XMs1 in settle fb vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMs2 in settle_hv_b fb vdd sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.9u pd=0.9u

XCout csa_out vss cap_cmim w=26u l=26u

* power-down ties
* The input tie is a stack of two, so that its leakage into in stays far below what Rf can carry.
XMtie1 in en_hv tie_mid vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMtie2 tie_mid en_hv vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff1 pbias en_hv vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMoff2 pcas en_hv vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMoff3 ib_core en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMoff4 ncas en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* wire loads
Cw_in in vss 20f
Cw_fold fold vss 30f
Cw_csa_out csa_out vss 20f
Cw_fb fb vss 10f

.ends csa

.subckt level_shift input input_b output output_b vdd vss
XMn1 output_b input vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn2 output input_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMp1 output_b output vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMp2 output output_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends level_shift
