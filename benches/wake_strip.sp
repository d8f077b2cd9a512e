Aarix wake-up on the strip network: 4 fC on the central strip 10 us after enable, against a settled strip
.include ../blocks/aarix.spice
.include ../blocks/channel.spice
.include ../build/strip/strip_network.spice
.param vdd=1.2 vddd=1.2
.param charge=4
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* digital inputs through kit buffers on the bench supply; enable rises at 1 us
* The clock stops after 420 cycles (10.5 us), 1.5 us after ready, as in the wake testbench.
vclk clk_drive 0 pulse(0 {vddd} 0 1n 1n 11.5n 25n 420)
xbuffer_clk clk clk_drive bench 0 sg13g2_buf_1
vrst rst_drive 0 pwl(0 0 100n 0 101n {vddd})
xbuffer_rst rst_n rst_drive bench 0 sg13g2_buf_1
venable enable_drive 0 pwl(0 0 1u 0 1.001u {vddd})
xbuffer_enable enable enable_drive bench 0 sg13g2_buf_1
vtest test_drive 0 0
xbuffer_test test test_drive bench 0 sg13g2_buf_1

vcal vcal_drive 0 0
rcal vcal_drive vcal 1k

* waking strip: the nine strips, powered down long enough for every implant to rest at the backplane level
* The eight neighbours stand for channels that wake with the central one, so their metal ends follow its input.
xstrips s1 s2 s3 s4 in s6 s7 s8 s9 q 0 strip_network
eneighbour1 s1 0 in 0 1
eneighbour2 s2 0 in 0 1
eneighbour3 s3 0 in 0 1
eneighbour4 s4 0 in 0 1
eneighbour6 s6 0 in 0 1
eneighbour7 s7 0 in 0 1
eneighbour8 s8 0 in 0 1
eneighbour9 s9 0 in 0 1
icharge 0 q pulse(0 {charge*1e-15/10n} 11u 1n 1n 9n 1)

xaarix in out out_ref vcal clk rst_n enable test ready vdd vddd 0 aarix_cosim
cload out 0 200f
cload_ref out_ref 0 200f
cready ready 0 10f

* settled strip: a second channel, enabled from the start, so the operating point of the transient
* charges its strip to the active input level
vbias_en_settled bias_en_settled_drive 0 {vddd}
xbuffer_bias_en_settled bias_en_settled bias_en_settled_drive bench 0 sg13g2_buf_1
vsettle_settled settle_settled_drive 0 0
xbuffer_settle_settled settle_settled settle_settled_drive bench 0 sg13g2_buf_1
vinject_settled inject_settled_drive 0 0
xbuffer_inject_settled inject_settled inject_settled_drive bench 0 sg13g2_buf_1

vcal_settled vcal_settled_drive 0 0
rcal_settled vcal_settled_drive vcal_settled 1k

xstrips_settled r1 r2 r3 r4 in_settled r6 r7 r8 r9 q_settled 0 strip_network
eneighbour_settled1 r1 0 in_settled 0 1
eneighbour_settled2 r2 0 in_settled 0 1
eneighbour_settled3 r3 0 in_settled 0 1
eneighbour_settled4 r4 0 in_settled 0 1
eneighbour_settled6 r6 0 in_settled 0 1
eneighbour_settled7 r7 0 in_settled 0 1
eneighbour_settled8 r8 0 in_settled 0 1
eneighbour_settled9 r9 0 in_settled 0 1
icharge_settled 0 q_settled pulse(0 {charge*1e-15/10n} 11u 1n 1n 9n 1)

xchannel_settled in_settled out_settled out_ref_settled vcal_settled bias_en_settled settle_settled inject_settled vdd vddd 0 channel
cload_settled out_settled 0 200f
cload_ref_settled out_ref_settled 0 200f

* The 5 ns step is kept, because 100 ns reads the amplitudes 2% high.
.control
set xtrtol=7
save v(out) v(out_settled) v(in) v(in_settled) v(xaarix.xchannel.csa_out) v(xchannel_settled.csa_out)
tran 1n 13.5u 0 5n
wrdata wake_strip.txt v(out) v(out_settled)
wrdata wake_strip_nodes.txt v(in) v(in_settled) v(xaarix.xchannel.csa_out) v(xchannel_settled.csa_out)
.endc
.end
