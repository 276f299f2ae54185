.subckt pz_stage vdd vss vbl in pz drive ib hold hold_b t0 t0_b t1 t1_b

* zero, rpz string from the input in 15 units of r/12: base 1-9, t0 segment 10-11, t1 segment 12-15
* The segments and their switches sit at the virtual ground, so that no transistor is on the input,
* which reaches 2.9 V at a 2 V overload.
* The units are 0.36 um wide because extraction names a 0.35 um body res_high_po_0p35, whose
* fixed-width model reads 13% above the generic one; at 0.36 um both netlists use the generic model.
xrpz1 in rpz1 vss sky130_fd_pr__res_high_po w=0.36 l=42.30  $ 40.7 k at tt 25 C, rpz*cpz = 1 us at m = 1
xrpz2 rpz1 rpz2 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz3 rpz2 rpz3 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz4 rpz3 rpz4 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz5 rpz4 rpz5 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz6 rpz5 rpz6 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz7 rpz6 rpz7 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz8 rpz7 rpz8 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz9 rpz8 rpz_b vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz10 rpz_b rpz10 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz11 rpz10 rpz_a vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz12 rpz_a rpz12 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz13 rpz12 rpz13 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz14 rpz13 rpz14 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz15 rpz14 vg vss sky130_fd_pr__res_high_po w=0.36 l=42.30

* rpz trim switches, on when the bit is low
xspz_t0 rpz_b rpz_a t0_b t0 vss trim_switch w=2  $ 2.5 k against 83 k at ss_0C_1v70
xspz_t1 rpz_a vg t1_b t1 vss trim_switch w=2

* cpz and cf, four units each in one common-centroid array (two rows, BAAB over ABBA) in a
* ring of dummies, bottom plates on the driven in and pz
* The m copies share one mismatch draw of a single unit, which only the schematic sees.
xcpz rs_in in sky130_fd_pr__cap_mim_m3_1 w=15.655 l=15.655 m=4  $ 2 pF
xcf vg pz sky130_fd_pr__cap_mim_m3_1 w=15.655 l=15.655 m=4  $ 2 pF, gain cpz/cf = 1

* input resistor between cpz and the virtual ground, 15 units of rs/12: base 1-9, t0 segment 10-11,
* t1 segment 12-15 at the virtual ground
* rs scales with the code like rf, so rs cpz over rf cf, which sets the stage's peak, holds at every code.
xrs1 rs_in rs1 vss sky130_fd_pr__res_high_po w=4 l=2.46  $ 300 ohm at tt 25 C, rs*cpz = 7.2 ns at m = 1
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs9 rs8 rs_b vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs10 rs_b rs10 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs11 rs10 rs_a vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs12 rs_a rs12 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs13 rs12 rs13 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs14 rs13 rs14 vss sky130_fd_pr__res_high_po w=4 l=2.46
xrs15 rs14 vg vss sky130_fd_pr__res_high_po w=4 l=2.46

* rs trim switches
* The full scale moves by about 0.2% for 10% of rs, so these switches are as small as rf's. Four times
* wider they held the ratio to rf better, but their capacitance at the virtual ground cost up to 3 dB of
* supply rejection (ff_70C_1v90).
xsrs_t0 rs_b rs_a t0_b t0 vss trim_switch w=20
xsrs_t1 rs_a vg t1_b t1 vss trim_switch w=20

* pole, rf string with its segments at the virtual ground
* The segments are 4% short of r/6 and r/3, so rf cf grows 4% less with the code than the other time
* constants. The amplifiers' and the buffer's delays do not scale, so the chain's gain rises with the
* time base, and the pole-zero stage's smaller share cancels it (full scale flat over the codes).
xrf0 pz rf_b vss sky130_fd_pr__res_high_po w=1 l=33.20  $ 0.76 r of 14.7 k, tau_d 29.4 ns at m = 1
xrf1 rf_b rf_a vss sky130_fd_pr__res_high_po w=1 l=6.01  $ 0.96 r/6 segment, t0
xrf2 rf_a vg vss sky130_fd_pr__res_high_po w=1 l=13.26  $ 0.96 r/3 segment, t1

* rf trim switches
* They sit where the swing is a few mV, so their on-resistance does not follow the signal and their
* capacitance stays off the amplifier output. At the output end they cost 12 degrees of phase margin.
xsf_t0 rf_b rf_a t0_b t0 vss trim_switch w=20  $ 235 ohm at 0.9 V, ss_0C_1v70
xsf_t1 rf_a vg t1_b t1 vss trim_switch w=20

* amplifier
xamp vdd vss vbl vg drive ib hold hold_b opamp_fc
* loop probe for the stability testbench, 0.26 ohm of drawn met1
rloop drive pz sky130_fd_pr__res_generic_m1 w=1 l=2

* hold switches to baseline
xhvg vg hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, off junction on the virtual ground
xhpz pz hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pz_stage
