* a pole-zero stage with its rpz trim switch at the input end of the string
.subckt stage vdd vss in vg t1 t1_b
xrs in ins vss sky130_fd_pr__res_high_po w=1 l=9
xrpz1 ins rpz_a vss sky130_fd_pr__res_high_po w=0.36 l=42.3
xrpz2 rpz_a vg vss sky130_fd_pr__res_high_po w=0.36 l=42.3
xcpz vg ins sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=4
xspz ins rpz_a t1_b t1 vss switch w=2
.ends stage
.subckt switch outer inner on on_b vss w=20 wp={2*w}
xn outer on inner vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15
xp outer on_b inner outer sky130_fd_pr__pfet_01v8_lvt w={wp}
+ l=0.35
.ends switch
.subckt top vdd vss in vg t1 t1_b
xstage vdd vss in vg t1 t1_b stage $ one stage
xlogic t1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_2
.ends top
