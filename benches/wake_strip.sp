Aarix wake-up on the strip network: 4 fC on the central strip 10 us and 25 us after enable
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

* detector: the nine strips, powered down long enough for every implant to rest at the backplane level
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
icharge 0 q pulse(0 {charge*1e-15/10n} 11u 1n 1n 9n 15u)

xaarix in out out_ref vcal clk rst_n enable test ready vdd vddd 0 aarix_cosim
cload out 0 200f
cload_ref out_ref 0 200f
cready ready 0 10f

.control
* trtol back to its default of 7, as in the wake testbench
set xtrtol=7
save v(out) v(in) v(xaarix.xchannel.csa_out)
tran 1n 27.5u 0 5n
wrdata wake_strip.txt v(out)
meas tran in_at_10us find v(in) at=10.9u
meas tran csa_out_at_10us find v(xaarix.xchannel.csa_out) at=10.9u
.endc
.end
