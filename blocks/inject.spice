* Aarix charge injection

.subckt inject in vcal inject inject_b vss

* bottom plate on the switched node
XCinj in plate cap_cmim w=4.03u l=4.03u

XMcal plate inject vcal vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMgnd plate inject_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends inject
