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
* Every NMOS mirror device is at L 2.8 um with M2, so the ratios scale by width alone.
XMref ib_core ib_core vss vss sg13_lv_nmos w=2.25u l=2.8u as=0.68p ad=0.68p ps=5.1u pd=5.1u

* input device, 0.34 uA/um, gm/ID 22
* L 0.35 um cuts Cgg to about 4.5 pF, which lowers the white-noise ENC more than the smaller
* gate area raises the 1/f part.
XM1 fold in vdd vdd sg13_lv_pmos w=2000u l=0.35u ng=160 as=300p ad=300p ps=2000u pd=2000u

* folding sink, 5.2 uA/um at gm/ID 6.7 (7.4 uA/um in the L 2 um table), 390 um2 of gate against 1/f noise
XM2 fold nbias_f sink_foot vss sg13_lv_nmos w=140u l=2.8u ng=14 as=21p ad=21p ps=154u pd=154u

* sink footer
* With the input held near its active level in power-down, M1 stays on and pulls fold to vdd. The footer
* stacks a second off device under M2, which alone would leak about 1.7 uA at ff_hot with the full
* supply across it. It drops 4.2 mV at tt while active, and the replica sink has a scaled copy.
XMfoot sink_foot en_hv vss vss sg13_lv_nmos w=100u l=0.13u ng=10 as=15p ad=15p ps=110u pd=110u

* cascode, 1.2 uA/um, gm/ID 20 (L 0.5 um table)
XM3 csa_out ncas_f fold vss sg13_lv_nmos w=32u l=0.5u ng=4 as=4.8p ad=4.8p ps=36u pd=36u

* cascoded load, 0.69 uA/um at gm/ID 9.5 (L 2 um) and 0.24 uA/um at gm/ID 22 (L 0.5 um)
* M4 runs at the lowest gm/ID that still fits, since at ff_hot only 0.29 V is left above csa_out.
XM4 load_mid pbias_f vdd vdd sg13_lv_pmos w=56u l=2u ng=8 as=8.4p ad=8.4p ps=61.6u pd=61.6u
XM5 csa_out pcas_f load_mid vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=24p ad=24p ps=176u pd=176u

* replica of M1 at 1/16 and its sink
* XM2r is narrower than 1/16 of M2 (8.75 um). XM1r then runs a little below the density of M1, which
* offsets the DIBL of the short M1 at 0.83 V of drain voltage, and vrep stays within 2 mV of in.
XM1r vrep vrep vdd vdd sg13_lv_pmos w=125u l=0.35u ng=10 as=18.8p ad=18.8p ps=130u pd=130u
XM2r vrep nbias_f replica_foot vss sg13_lv_nmos w=7.6u l=2.8u as=2.28p ad=2.28p ps=15.8u pd=15.8u
XMfootr replica_foot en_hv vss vss sg13_lv_nmos w=5.4u l=0.13u as=1.62p ad=1.62p ps=11.4u pd=11.4u

* load bias, 10 uA
* The three bias legs run at 10 uA so that they slew the filter capacitors within the settle phase.
* The diode keeps the 7 um finger of M4.
XM6 pbias ib_core vss vss sg13_lv_nmos w=2.25u l=2.8u as=0.68p ad=0.68p ps=5.1u pd=5.1u
XM7 pbias pbias vdd vdd sg13_lv_pmos w=14u l=2u ng=2 as=2.1p ad=2.1p ps=15.2u pd=15.2u

* load cascode bias, 10 uA into a long diode
* At gm/ID 7.5 the diode puts load_mid near vdd minus 0.18 V, the saturation edge of M4.
XM8 pcas ib_core vss vss sg13_lv_nmos w=2.25u l=2.8u as=0.68p ad=0.68p ps=5.1u pd=5.1u
XM9 pcas pcas vdd vdd sg13_lv_pmos w=40u l=10u ng=4 as=6p ad=6p ps=44u pd=44u

* sink cascode bias, 10 uA into a long diode
XM10 ncas pbias vdd vdd sg13_lv_pmos w=14u l=2u ng=2 as=2.1p ad=2.1p ps=15.2u pd=15.2u
XM11 ncas ncas vss vss sg13_lv_nmos w=2.4u l=10u as=0.72p ad=0.72p ps=5.4u pd=5.4u

* bias noise filters
* Corners are 1.6 kHz on nbias_f, 6.4 kHz on pbias_f and ncas_f and 16 kHz on pcas_f. Each filter
* is bypassed by a transmission gate while settle is high, so the gates reach their level within the
* settle phase. A single device is too weak there at ss_cold, because the levels lie between 0.44
* and 0.86 V. Note that the gate current of M2 drops about 10 mV across XRf1 at ff_hot, which costs
* about 5% of the sink current.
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
XCf3 ncas_f vss cap_cmim w=58u l=58u

XRf4 pcas pcas_f vss rhigh w=0.5u l=1700u
XMf4n pcas settle_hv pcas_f vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMf4p pcas settle_hv_b pcas_f vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCf4 vdd pcas_f cap_cmim w=36u l=36u

* filter release in power-down
* Each filtered node is tied to its diode node, which the power-down pulls to the rail. A pull-down
* on the filtered node itself would leak nanoamperes into the filter resistor at ff_hot, while
* these switches see no voltage in operation.
XMd1 ib_core en_hv_b nbias_f vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd2 pbias en_hv pbias_f vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd3 ncas en_hv_b ncas_f vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMd4 pcas en_hv pcas_f vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* feedback
* Cf is 176 fF rather than 200 fF, because the higher charge gain makes the shaper's own noise
* count less at the input. The shaper sets the chain gain.
XCf in fb cap_cmim w=10.8u l=10.8u
XMrf fb vgf in vdd sg13_lv_pmos w=1u l=10u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* settle switch
* Both devices are long so that the switch stays near a megaohm at rest. The loop then keeps the
* normal feedback factor at crossover and holds 77 degrees or more with settle high.
XMs1 in settle fb vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMs2 in settle_hv_b fb vdd sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.9u pd=0.9u

* Cout of 0.49 pF keeps the loop margin and shortens the peaking time at ss_cold by 4 ns
XCout csa_out vss cap_cmim w=18u l=18u

* input hold in power-down
* While powered down, in is held a little below its active level, so that a strip's implant does not move
* at wake-up and its bias resistor returns no current that Rf cannot carry. XMhold is M1 at its own length
* and near its current density. Its current comes from a long NMOS with its gate on vdd rather than from
* a resistor, because that current tracks M1's over the corners: hold sits 15, 7 and 20 mV below the
* active input at tt, ss_cold and ff_hot. Below, the wake-up tolerates about 40 mV; above, only about
* 8 mV before Rf saturates. The branch stays on while active, so the open gate sees no voltage.
XMhold hold hold vdd vdd sg13_lv_pmos w=4u l=0.35u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMhold_sink hold vdd vss vss sg13_lv_nmos w=1.05u l=100u as=0.32p ad=0.32p ps=2.7u pd=2.7u
XMhold_n in en_hv_b hold vss sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMhold_p in en_hv hold vdd sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* power-down ties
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
