current_design sequencer

set period 50.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en is asynchronous to clk and is not timed. Its fall resets every flop at
# once. A rise next to a clk edge can leave en_sync[0] or the gate's latch
# undecided, but every other flop holds its reset state until en_sync[1] is
# set a full period later, so the synchroniser absorbs the release.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# hold and ready drive analog switches that sample no clock. The budget keeps
# them settled well inside one period.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
