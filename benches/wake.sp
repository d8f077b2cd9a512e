Aarix wake-up: sequencer in Icarus, 4 fC pulses 10 us and 25 us after enable
.include ../blocks/aarix.spice
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
.param charge=4
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* digital inputs through kit buffers on the bench supply; enable rises at 1 us
* The clock stops after 420 cycles (10.5 us), 1.5 us after ready. From ready on the sequencer gates its own
* clock, and every bench clock edge costs the run about 0.1 s.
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

* detector and 4 fC at 11 us and 26 us
cdetector in 0 10p
icharge 0 in pulse(0 {charge*1e-15/10n} 11u 1n 1n 9n 15u)

xaarix in out out_ref vcal clk rst_n enable test ready vdd vddd 0 aarix_cosim
cload out 0 200f
cload_ref out_ref 0 200f
cready ready 0 10f

.control
* ngspice drops trtol to 1 when XSPICE devices are present. We set it back to the default of 7, which the
* other testbenches use, to keep the run well under 10 minutes.
set xtrtol=7
save v(out) i(vdd) v(vdd)
tran 1n 27.5u 0 5n
wrdata wake.txt v(out)
* analog supply power once the channel has settled, 23 to 24.9 us after enable and before the second pulse
meas tran idd_settled avg i(vdd) from=24u to=25.9u
meas tran vdd_settled avg v(vdd) from=24u to=25.9u
let settled_analog_mw = -idd_settled * vdd_settled * 1e3
print settled_analog_mw
.endc
.end
