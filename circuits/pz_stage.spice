.subckt pz_stage vdd vss vbl in pz ib hold hold_b t0 t0_b t1 t1_b

* series input resistor
xrs in ins vss sky130_fd_pr__res_high_po w=1 l=9.0  $ 3.3 k, rs*cpz 6.6 ns against the 2 ns edge

* zero, rpz string from the input end
xrpz2 ins rpz_a vss sky130_fd_pr__res_high_po w=0.35 l=166.70  $ r/3 segment, t1
xrpz1 rpz_a rpz_b vss sky130_fd_pr__res_high_po w=0.35 l=82.87  $ r/6 segment, t0
xrpz0 rpz_b vg vss sky130_fd_pr__res_high_po w=0.35 l=376.30  $ 0.75 r of 500 k
xcpz ins vg sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47  $ 2 pF, rpz*cpz = 1 us at m = 1

* rpz trim switches, on when the bit is low
xspz_t1 ins rpz_a t1_b t1 vss trim_switch w=2  $ 2.5 k against 83 k at ss_0C_1v70
xspz_t0 rpz_a rpz_b t0_b t0 vss trim_switch w=2

* pole, rf string with its segments at the virtual ground
xrf0 pz rf_b vss sky130_fd_pr__res_high_po w=1 l=32.85  $ 0.75 r of 14.7 k, tau_d 29.4 ns
xrf1 rf_b rf_a vss sky130_fd_pr__res_high_po w=1 l=6.39  $ r/6 segment, t0
xrf2 rf_a vg vss sky130_fd_pr__res_high_po w=1 l=13.95  $ r/3 segment, t1
xcf pz vg sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47  $ 2 pF, gain cpz/cf = 1

* rf trim switches
* They sit where the swing is a few mV, so their on-resistance does not follow the signal and their
* capacitance stays off the amplifier output. At the output end they cost 12 degrees of phase margin.
xsf_t0 rf_b rf_a t0_b t0 vss trim_switch w=20  $ 235 ohm at 0.9 V, ss_0C_1v70
xsf_t1 rf_a vg t1_b t1 vss trim_switch w=20

* amplifier
xamp vdd vss vbl vg drive ib hold hold_b opamp_fc
* loop probe for the stability testbench
vloop drive pz 0

* hold switches to baseline
xhvg vg hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, off junction on the virtual ground
xhpz pz hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwvg vg vss 20f
cwpz pz vss 30f
cwins ins vss 15f
.ends pz_stage
