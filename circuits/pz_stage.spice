.subckt pz_stage vdd vss vbl in pz drive ib hold hold_b t0 t0_b t1 t1_b

* series input resistor
xrs in ins vss sky130_fd_pr__res_high_po w=1 l=9.0  $ 3.3 k, rs*cpz 6.6 ns against the 2 ns edge

* zero, rpz string from the input end in 15 units of r/12: t1 segment 1-4, t0 segment 5-6, base 7-15
* The units are 0.36 um wide because extraction names a 0.35 um body res_high_po_0p35, whose
* fixed-width model reads 13% above the generic one; at 0.36 um both netlists use the generic model.
xrpz1 ins rpz1 vss sky130_fd_pr__res_high_po w=0.36 l=42.30  $ 40.7 k at tt 25 C, rpz*cpz = 1 us at m = 1
xrpz2 rpz1 rpz2 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz3 rpz2 rpz3 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz4 rpz3 rpz_a vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz5 rpz_a rpz5 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz6 rpz5 rpz_b vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz7 rpz_b rpz7 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz8 rpz7 rpz8 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz9 rpz8 rpz9 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz10 rpz9 rpz10 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz11 rpz10 rpz11 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz12 rpz11 rpz12 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz13 rpz12 rpz13 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz14 rpz13 rpz14 vss sky130_fd_pr__res_high_po w=0.36 l=42.30
xrpz15 rpz14 vg vss sky130_fd_pr__res_high_po w=0.36 l=42.30

* cpz and cf, four units each in one common-centroid array (two rows, BAAB over ABBA) in a
* ring of dummies; top plates on vg, so the bottom-plate parasitic sits on the driven ins and pz
* The m copies share one mismatch draw of a single unit, which only the schematic sees.
xcpz vg ins sky130_fd_pr__cap_mim_m3_1 w=15.655 l=15.655 m=4  $ 2 pF
xcf vg pz sky130_fd_pr__cap_mim_m3_1 w=15.655 l=15.655 m=4  $ 2 pF, gain cpz/cf = 1

* rpz trim switches, on when the bit is low
xspz_t1 ins rpz_a t1_b t1 vss trim_switch w=2  $ 2.5 k against 83 k at ss_0C_1v70
xspz_t0 rpz_a rpz_b t0_b t0 vss trim_switch w=2

* pole, rf string with its segments at the virtual ground
xrf0 pz rf_b vss sky130_fd_pr__res_high_po w=1 l=32.85  $ 0.75 r of 14.7 k, tau_d 29.4 ns
xrf1 rf_b rf_a vss sky130_fd_pr__res_high_po w=1 l=6.39  $ r/6 segment, t0
xrf2 rf_a vg vss sky130_fd_pr__res_high_po w=1 l=13.95  $ r/3 segment, t1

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
