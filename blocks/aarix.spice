* Aarix top level: the channel and its power-pulse sequencer

* Sequencer as kit cells at transistor level, for the power testbench
.subckt aarix in out out_ref vcal clk rst_n enable test ready vdd vddd vss
xsequencer clk rst_n enable test bias_en_logic settle_logic inject_logic ready_logic vddd vss sequencer
xdrive_bias_en bias_en bias_en_logic vddd vss sg13g2_buf_1
xdrive_settle settle settle_logic vddd vss sg13g2_buf_1
xdrive_inject inject inject_logic vddd vss sg13g2_buf_1
xdrive_ready ready ready_logic vddd vss sg13g2_buf_1
xchannel in out out_ref vcal bias_en settle inject vdd vddd vss channel
.ends aarix

* The same top with the sequencer's gate-level netlist in Icarus through d_cosim, for the wake testbench.
* Its outputs reach the channel through the same kit buffers at transistor level; the bridges switch at vddd/2
* with no undefined band, because an X on the clock counts as an edge in the kit's Verilog models.
.subckt aarix_cosim in out out_ref vcal clk rst_n enable test ready vdd vddd vss
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim.vvp"]
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
ain [clk rst_n enable test] [clk_d rst_n_d enable_d test_d] logic_in
asequencer [clk_d rst_n_d enable_d test_d] [bias_en_d settle_d inject_d ready_d] sequencer_logic
aout [bias_en_d settle_d inject_d ready_d] [bias_en_logic settle_logic inject_logic ready_logic] logic_out
xdrive_bias_en bias_en bias_en_logic vddd vss sg13g2_buf_1
xdrive_settle settle settle_logic vddd vss sg13g2_buf_1
xdrive_inject inject inject_logic vddd vss sg13g2_buf_1
xdrive_ready ready ready_logic vddd vss sg13g2_buf_1
xchannel in out out_ref vcal bias_en settle inject vdd vddd vss channel
.ends aarix_cosim
