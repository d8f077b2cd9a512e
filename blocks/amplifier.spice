* Aarix amplifier: the drawn core with its bias legs and control levels

.subckt amplifier in csa_out fb vcal vrep vgf ib_core ib_hold bias_en settle inject vdd vddd vss
Xcore_bias ib_core bias_en settle inject nbias_f ncas_f pbias_f en_hv en_hv_b settle_hv_b inject_b
+ vdd vddd vss core_bias
Xcore in csa_out fb vcal vrep vgf nbias_f ncas_f pbias_f ib_hold en_hv en_hv_b settle settle_hv_b
+ inject inject_b vdd vss core
.ends amplifier
