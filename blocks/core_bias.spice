* Aarix core bias: legs and noise filters of the charge amplifier's gates, control levels

.subckt core_bias ib_core bias_en settle inject nbias_f ncas_f pbias_f en_hv en_hv_b settle_hv_b inject_b
+ vdd vddd vss

* control inverters on vddd
XMinv1n en_b bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv1p en_b bias_en vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv2n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv2p settle_b settle vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv3n inject_b inject vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv3p inject_b inject vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* level shifters to vdd
Xshift_en bias_en en_b en_hv en_hv_b vdd vss level_shift
Xshift_settle settle settle_b settle_hv settle_hv_b vdd vss level_shift

* reference diode for the 10 uA from the bias block
* Every NMOS mirror device is at L 2.8 um with M2, so the ratios scale by width alone. The diode is narrower
* than the legs so that M2 and every leg carry 12% more than the reference.
XMref ib_core ib_core vss vss sg13_lv_nmos w=2u l=2.8u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* load bias, 10 uA
* The two legs run at 10 uA so that they slew the filter capacitors within the settle phase.
XM6 pbias ib_core vss vss sg13_lv_nmos w=2.25u l=2.8u as=0.68p ad=0.68p ps=5.1u pd=5.1u
XM7 pbias pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u

* sink cascode bias
* A replica of M3 at its current density stands on fold_copy, so the fold node follows fold_copy over process
* and temperature. fold_copy follows 0.6 of vdd, which keeps M1's gate-drain voltage, and so its gate current
* through Rf, nearly constant over the supply range.
XM10 ncas pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=4.8p ad=4.8p ps=34.4u pd=34.4u
XM11 ncas ncas fold_copy vss sg13_lv_nmos w=8.5u l=0.5u as=2.55p ad=2.55p ps=17.6u pd=17.6u
XMcopy fold_copy ib_core vss vss sg13_lv_nmos w=4.5u l=2.8u as=1.35p ad=1.35p ps=9.6u pd=9.6u
XRcopy_top copy_supply fold_copy vss rppd w=0.5u l=83u
XRcopy_bottom fold_copy vss vss rppd w=0.5u l=125u
XMcopy_switch copy_supply en_hv_b vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* fold node floor
* A replica of M2, fed below its saturation current, puts floor_edge at a fixed part of M2's Vdsat. The sense
* device holds fold_copy no lower than floor_ref less its own Vgs, which is floor_edge plus the margin of the
* diode. The diode is short because its threshold spreads more over process than the long sense device's, so
* the floor rises at ss and stays under the fold node at ff.
XMfloor_feed floor_ref pbias vdd vdd sg13_lv_pmos w=12.8u l=2u as=3.84p ad=3.84p ps=26.8u pd=26.8u
XMfloor_shift floor_ref floor_ref floor_edge vss sg13_lv_nmos w=1.2u l=0.5u as=0.36p ad=0.36p ps=3u pd=3u
XMfloor_replica floor_edge ib_core vss vss sg13_lv_nmos w=1.4u l=2.8u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMfloor_sense floor_gate floor_ref fold_copy vss sg13_lv_nmos w=7u l=2.8u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XMfloor_load floor_gate pbias vdd vdd sg13_lv_pmos w=0.25u l=2u as=0.075p ad=0.075p ps=1.1u pd=1.1u
XMfloor_push fold_copy floor_gate copy_supply vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCfloor vdd floor_gate cap_cmim w=10u l=10u

* noise filters
* Each filter is bypassed by a transmission gate while settle is high, so that the gates reach their level
* within the settle phase. A single device is too weak there at ss_cold.
XRf1 ib_core nbias_f vss rhigh w=0.5u l=1700u
XMf1n ib_core settle_hv nbias_f vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XMf1p ib_core settle_hv_b nbias_f vdd sg13_lv_pmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XCf1 nbias_f vss cap_cmim w=115u l=115u

XRf2 pbias pbias_f vss rhigh w=0.5u l=1700u
XMf2n pbias settle_hv pbias_f vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMf2p pbias settle_hv_b pbias_f vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCf2 vdd pbias_f cap_cmim w=58u l=58u

XRf3 ncas ncas_f vss rhigh w=0.5u l=1700u
XMf3n ncas settle_hv ncas_f vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMf3p ncas settle_hv_b ncas_f vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* In the shaping band the fold node follows 92.5% of a supply ripple. The input follows all of it, so M1's
* gate-drain overlap carries a small ripple charge, and this cancels what M2's output conductance draws from
* the fold node at the same ripple.
XCf3 vdd ncas_f cap_cmim w=55.8u l=55.8u
XCf3_ground ncas_f vss cap_cmim w=15.9u l=15.9u

* filter release in power-down
* Each filtered node is tied to its diode node, which the power-down pulls to the rail. A pull-down on the
* filtered node itself would leak nanoamperes into the filter resistor at ff_hot.
XMd1 ib_core en_hv_b nbias_f vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd2 pbias en_hv pbias_f vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd3 ncas en_hv_b ncas_f vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* power-down ties
XMoff1 pbias en_hv vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMoff3 ib_core en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMoff4 ncas en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends core_bias
