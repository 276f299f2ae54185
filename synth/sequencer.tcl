yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -flatten -top sequencer

# multi-supply and probe cells stay out, as in the kit's own flow
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# cell views for the checks, then only those in use
read_liberty -lib $liberty
hierarchy -top sequencer -purge_lib
check -assert

stat -liberty $liberty
write_json $out
