* Aarix level shifter from vddd to vdd

.subckt level_shift input input_b output output_b vdd vss
XMn1 output_b input vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn2 output input_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMp1 output_b output vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMp2 output output_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends level_shift
