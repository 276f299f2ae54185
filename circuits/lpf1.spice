.subckt lpf1 vdd vss vbl pz lp drive ib hold hold_b t0 t0_b t1 t1_b

* r11 and r12 in equal units of r/12 of r11, so the gain is 2 at every trim code. The 45 units are
* interdigitated in one row (BAB repeated), both strings centred on the middle unit.
* r11 from pz: base 1-9, t0 segment 10-11, t1 segment 12-15, segments at the virtual ground
xr11_1 pz r11_1 vss sky130_fd_pr__res_high_po w=2 l=5.89  $ 1.13 k at tt 25 C
xr11_2 r11_1 r11_2 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_3 r11_2 r11_3 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_4 r11_3 r11_4 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_5 r11_4 r11_5 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_6 r11_5 r11_6 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_7 r11_6 r11_7 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_8 r11_7 r11_8 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_9 r11_8 r11_b vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_10 r11_b r11_10 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_11 r11_10 r11_a vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_12 r11_a r11_12 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_13 r11_12 r11_13 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_14 r11_13 r11_14 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr11_15 r11_14 vg vss sky130_fd_pr__res_high_po w=2 l=5.89

* r12 from lp: base 1-18, t0 segment 19-22, t1 segment 23-30
xr12_1 lp r12_1 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_2 r12_1 r12_2 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_3 r12_2 r12_3 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_4 r12_3 r12_4 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_5 r12_4 r12_5 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_6 r12_5 r12_6 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_7 r12_6 r12_7 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_8 r12_7 r12_8 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_9 r12_8 r12_9 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_10 r12_9 r12_10 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_11 r12_10 r12_11 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_12 r12_11 r12_12 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_13 r12_12 r12_13 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_14 r12_13 r12_14 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_15 r12_14 r12_15 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_16 r12_15 r12_16 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_17 r12_16 r12_17 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_18 r12_17 r12_b vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_19 r12_b r12_19 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_20 r12_19 r12_20 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_21 r12_20 r12_21 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_22 r12_21 r12_a vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_23 r12_a r12_23 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_24 r12_23 r12_24 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_25 r12_24 r12_25 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_26 r12_25 r12_26 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_27 r12_26 r12_27 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_28 r12_27 r12_28 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_29 r12_28 r12_29 vss sky130_fd_pr__res_high_po w=2 l=5.89
xr12_30 r12_29 vg vss sky130_fd_pr__res_high_po w=2 l=5.89

* c1, two units between dummies, top plate on vg
xc1 vg lp sky130_fd_pr__cap_mim_m3_1 w=15.015 l=15.015 m=2  $ 0.92 pF, first-order pole

* trim switches, where the swing is a few mV
* The r11 switches are twice as wide as the r12 switches, so each closed switch adds the same share of
* its string and r12/r11 stays 2 at every code.
xs11_t0 r11_b r11_a t0_b t0 vss trim_switch w=40
xs11_t1 r11_a vg t1_b t1 vss trim_switch w=40
xs12_t0 r12_b r12_a t0_b t0 vss trim_switch w=20
xs12_t1 r12_a vg t1_b t1 vss trim_switch w=20

* amplifier
xamp vdd vss vbl vg drive ib hold hold_b opamp_fc
* loop probe for the stability testbench
rloop drive lp sky130_fd_pr__res_generic_m1 w=1 l=2

* hold switches
xhvg vg hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhlp lp hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf1
