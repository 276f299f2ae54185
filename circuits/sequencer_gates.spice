.subckt sequencer_gates vdd vss clk en hold ready

* logic, made from rtl/sequencer.sv by make rtl
xlogic vdd vss clk en hold_drive ready_drive sequencer_cells
chold_drive hold_drive vss 5f $ wire
cready_drive ready_drive vss 5f $ wire

* output drivers
xhold hold_drive vss vss vdd vdd hold sky130_fd_sc_hd__buf_4 $ line to the analog hold buffers
xready ready_drive vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ output pin
chold hold vss 20f $ wire
cready ready vss 10f $ wire

.ends
