* Aarix core: charge amplifier and injection, the drawn cell

.subckt core in csa_out fb vcal vrep vgf nbias_f ncas_f pbias_f ib_hold en_hv en_hv_b settle settle_hv_b
+ inject inject_b vdd vss
Xcsa in csa_out fb vrep vgf nbias_f ncas_f pbias_f ib_hold en_hv en_hv_b settle settle_hv_b vdd vss csa
Xinject in vcal inject inject_b vss inject
.ends core
