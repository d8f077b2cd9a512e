Aarix supply current: powered down with the clock running, then active, sequencer as kit cells
.include ../blocks/aarix.spice
.include ../blocks/channel.spice
.param vdd=1.2 vddd=1.2
* abstol and vntol are a hundred and ten times the defaults and the solver is KLU, because otherwise the operating
* point at ss_cold fails, with gmin and source stepping giving up and the kit cells going to NaN. The deck has no
* noise analysis, which KLU would break.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 klu

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vddd}

* digital inputs through kit buffers on the bench supply; enable rises at 0.8 us
* The clock ramps are built of four straight pieces, so that each 0.25 ns corner is a breakpoint. A plain pulse
* source let the step grow to 0.4 ns across the buffer's threshold, Newton failed there, and the run stopped.
vclk clk_drive 0 pwl(0 0 0.25n {vddd/4} 0.5n {vddd/2} 0.75n {3*vddd/4} 1n {vddd} 12.5n {vddd}
+ 12.75n {3*vddd/4} 13n {vddd/2} 13.25n {vddd/4} 13.5n 0 25n 0) r=0
xbuffer_clk clk clk_drive bench 0 sg13g2_buf_1
vrst rst_drive 0 pwl(0 0 50n 0 51n {vddd})
xbuffer_rst rst_n rst_drive bench 0 sg13g2_buf_1
venable enable_drive 0 pwl(0 0 0.8u 0 0.801u {vddd})
xbuffer_enable enable enable_drive bench 0 sg13g2_buf_1
vtest test_drive 0 0
xbuffer_test test test_drive bench 0 sg13g2_buf_1

vcal vcal_drive 0 0
rcal vcal_drive vcal 1k
cdetector in 0 10p

xaarix in out out_ref vcal clk rst_n enable test ready vdd vddd 0 aarix
cload out 0 200f
cload_ref out_ref 0 200f
cready ready 0 10f

* A first guess of the held input for the operating point, which forces nothing
.nodeset v(in)={vdd-0.48}

.control
save i(vdd) i(vddd) v(vdd) v(vddd)
tran 2n 4.5u 0 2n
rusage time
meas tran idd_down avg i(vdd) from=0.3u to=0.8u
meas tran iddd_down avg i(vddd) from=0.3u to=0.8u
* active window after settle has opened (about 3.85 us), with the counter still running until ready
meas tran idd_active avg i(vdd) from=4.0u to=4.5u
meas tran iddd_active avg i(vddd) from=4.0u to=4.5u
meas tran vdd_level avg v(vdd) from=4.0u to=4.5u
meas tran vddd_level avg v(vddd) from=4.0u to=4.5u
let pd_current_ua = -(idd_down + iddd_down) * 1e6
let pd_digital_ua = -iddd_down * 1e6
let power_mw = -(idd_active * vdd_level + iddd_active * vddd_level) * 1e3
print pd_current_ua pd_digital_ua power_mw
.endc
.end
