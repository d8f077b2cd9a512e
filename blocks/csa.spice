* Aarix charge amplifier: the drawn signal path

.subckt csa in csa_out fb vrep vgf nbias_f ncas_f pbias_f ib_hold en_hv en_hv_b settle settle_hv_b vdd vss

* input device
* L 0.35 um cuts Cgg to about 4.5 pF, which lowers the white-noise ENC more than the smaller
* gate area raises the 1/f part.
XM1 fold in vdd vdd sg13_lv_pmos w=2000u l=0.35u ng=160 as=300p ad=300p ps=2000u pd=2000u

* folding sink
XM2 fold nbias_f sink_foot vss sg13_lv_nmos w=140u l=2.8u ng=14 as=21p ad=21p ps=154u pd=154u

* sink footer
* It stacks a second off device under M2, which alone would leak about 1.7 uA at ff_hot with
* the full supply across it.
XMfoot sink_foot en_hv vss vss sg13_lv_nmos w=100u l=0.13u ng=10 as=15p ad=15p ps=110u pd=110u

* cascode
XM3 csa_out ncas_f fold vss sg13_lv_nmos w=32u l=0.5u ng=4 as=4.8p ad=4.8p ps=36u pd=36u

* load
* One device without a cascode, since at ff_hot only 0.29 V is left above csa_out. Its output resistance
* lowers the open-loop gain by about a fifth, which slows the feedback pole that Rpz cancels.
XM4 csa_out pbias_f vdd vdd sg13_lv_pmos w=128u l=2u ng=16 as=19.2p ad=19.2p ps=140u pd=140u

* replica of M1 at 1/16 and its sink
* XM2r is trimmed below 1/16 of M2 so that vrep stays within 2 mV of in against the DIBL of the short M1.
XM1r vrep vrep vdd vdd sg13_lv_pmos w=125u l=0.35u ng=10 as=18.8p ad=18.8p ps=130u pd=130u
XM2r vrep nbias_f replica_foot vss sg13_lv_nmos w=7.6u l=2.8u as=2.28p ad=2.28p ps=15.8u pd=15.8u
XMfootr replica_foot en_hv vss vss sg13_lv_nmos w=5.4u l=0.13u as=1.62p ad=1.62p ps=11.4u pd=11.4u

* feedback
XCf in fb cap_cmim w=10.8u l=10.8u
XMrf fb vgf in vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* settle switch
* Both devices are long so that the switch stays near a megaohm and the loop keeps its margin with settle high.
XMs1 in settle fb vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMs2 in settle_hv_b fb vdd sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.9u pd=0.9u

XCout csa_out vss cap_cmim w=18u l=18u

* input hold in power-down
* XMhold is M1 at its own length and near its current density, fed by the always-on hold current of the bias
* block, so in powers down within a few mV of its active level. The gate passes it to in only while powered down.
XMhold ib_hold ib_hold vdd vdd sg13_lv_pmos w=4u l=0.35u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMhold_n in en_hv_b ib_hold vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMhold_p in en_hv ib_hold vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends csa
