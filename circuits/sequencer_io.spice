.subckt sequencer_io vdd vss clk en hold ready

* input comparators at half supply
* Both thresholds sit at vdd/2 with no band between them. A band would send
* x to the logic on every clock edge, and 0-x-1 counts as two rising edges.
ainputs [%vd(clk vss) %vd(en vss)] [clk_logic en_logic] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* logic, model card supplied by the testbench
alogic [clk_logic en_logic] [hold_logic ready_logic] sequencer_logic

* flop outputs
aflops [hold_logic ready_logic] [hold_q ready_q] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=150e-12 t_fall=150e-12
rhold_q hold_q hold_drive 2k $ flop output drive
rready_q ready_q ready_drive 2k $ flop output drive
chold_drive hold_drive vss 5f $ wire
cready_drive ready_drive vss 5f $ wire

* output drivers
xhold hold_drive vss vss vdd vdd hold sky130_fd_sc_hd__buf_4 $ line to the analog hold buffers
xready ready_drive vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ output pin
chold hold vss 20f $ wire
cready ready vss 10f $ wire

.ends
