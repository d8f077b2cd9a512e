* Aarix charge injection

.subckt inject in vcal inject vddd vss

XMinvn inject_b inject vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinvp inject_b inject vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* bottom plate on the switched node
XCinj in plate cap_cmim w=4.03u l=4.03u

XMcal plate inject vcal vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMgnd plate inject_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Cw_plate plate vss 2f

.ends inject
