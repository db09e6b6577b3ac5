* Sequencer, co-simulation view

.subckt sequencer vdd vss clk en_rx bias_ok run ready

* Sense the inputs at half supply
.model sequencer_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asense [%vd(clk vss) %vd(en_rx vss) %vd(bias_ok vss) %vd(start vss)] [clk_d en_rx_d bias_ok_d start_d] sequencer_sense

* Give the logic one reset edge at the start
* Icarus misses a reset input that is already low at time zero, where the kit flops reset on its
* level, so the reset input is held high for the first nanosecond and falls with bias_ok still low.
Vstart start vss PWL(0 {vdd} 1n {vdd} 1.1n 0)
.model sequencer_start d_or (rise_delay=1p fall_delay=1p)
astart [bias_ok_d start_d] reset_d sequencer_start

* Run the logic in Icarus
* The output delay stands for the placed block's clock tree and clock-to-output time, so at the
* typical corner this view switches within 20 ps of the placed netlist.
.model sequencer_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=400p)
alogic [clk_d en_rx_d reset_d] [run_d ready_d] sequencer_logic

* Drive the outputs
.model sequencer_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
adrive [run_d ready_d] [%vd(run_logic vss) %vd(ready_logic vss)] sequencer_drive
xbuffer_run run run_logic vdd vss sg13g2_buf_1
xbuffer_ready ready ready_logic vdd vss sg13g2_buf_1

* Load the inputs as the placed block does
Cclk clk vss 5.5f ; clock-tree root buffer and its wire in the placed block
Cen en_rx vss 3.5f ; input buffer and its wire in the placed block
Cbias bias_ok vss 2.7f ; input buffer and its wire in the placed block

.ends sequencer
