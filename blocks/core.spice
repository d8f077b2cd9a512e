* Aarix core: charge amplifier and injection

.subckt core in csa_out fb vcal vrep vgf ib_core bias_en settle inject vdd vddd vss
Xcsa in csa_out fb vrep vgf ib_core bias_en settle vdd vddd vss csa
Xinject in vcal inject vddd vss inject
Cw_vcal vcal vss 10f
.ends core
