.subckt sallen_key vdd vss vbl lp sk drive ib hold hold_b t0 t0_b t1 t1_b

* r21 and r22 in equal units of r/12, interdigitated in one row (ABBA repeated)
* R21 = R22 = 9.2 k at m = 1 with C21 = 3.5 pF and C22 = 1.84 pF keeps the time constants at half the
* impedance, which halves the resistor noise power and the ripple that the follower input couples in.
* r21 from the driven end: t1 segment 1-4, t0 segment 5-6, base 7-15
xr21_1 lp r21_1 vss sky130_fd_pr__res_high_po w=2 l=3.47  $ 750 ohm at tt 25 C
xr21_2 r21_1 r21_2 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_3 r21_2 r21_3 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_4 r21_3 r21_4c vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_5 r21_a r21_5 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_6 r21_5 r21_6c vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_7 r21_b r21_7 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_8 r21_7 r21_8 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_9 r21_8 r21_9 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_10 r21_9 r21_10 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_11 r21_10 r21_11 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_12 r21_11 r21_12 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_13 r21_12 r21_13 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_14 r21_13 r21_14 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr21_15 r21_14 mid vss sky130_fd_pr__res_high_po w=2 l=3.47

* r22 from the middle node, so no switch loads the follower input
xr22_1 mid r22_1 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_2 r22_1 r22_2 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_3 r22_2 r22_3 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_4 r22_3 r22_4c vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_5 r22_a r22_5 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_6 r22_5 r22_6c vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_7 r22_b r22_7 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_8 r22_7 r22_8 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_9 r22_8 r22_9 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_10 r22_9 r22_10 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_11 r22_10 r22_11 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_12 r22_11 r22_12 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_13 r22_12 r22_13 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_14 r22_13 r22_14 vss sky130_fd_pr__res_high_po w=2 l=3.47
xr22_15 r22_14 skin vss sky130_fd_pr__res_high_po w=2 l=3.47

* on-resistance of a closed switch in each segment
* Each switched segment carries one switch's typical on-resistance more, so a closed switch takes out
* r/6 or r/3 exactly. Without it the stage's time constants sat 6% long at code 00 against 0% at 11,
* and the full scale moved 1.4% more over the codes.
xr21_c1 r21_4c r21_a vss sky130_fd_pr__res_high_po w=4 l=1.36  $ 210 ohm at tt 25 C
xr21_c0 r21_6c r21_b vss sky130_fd_pr__res_high_po w=4 l=1.36
xr22_c1 r22_4c r22_a vss sky130_fd_pr__res_high_po w=4 l=1.36
xr22_c0 r22_6c r22_b vss sky130_fd_pr__res_high_po w=4 l=1.36

* c21 and c22 in equal units of 0.175 pF, 20 and 9, in one common-centroid array in a ring of
* dummies. Nine and four units of 0.39 pF would miss c22 by 1.4%; 20:9 holds both within 0.1%.
xc21 mid sk sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=20  $ 3.5 pF feedback
xc22 skin vss sky130_fd_pr__cap_mim_m3_1 w=9.19 l=9.19 m=9  $ 1.57 pF, 1.84 pF with the follower input

* trim switches, r21 at the driven end, sized as the r22 switches
xs21_t1 lp r21_a t1_b t1 vss trim_switch w=10 wp=28
xs21_t0 r21_a r21_b t0_b t0 vss trim_switch w=10 wp=28

* r22 switches from the middle node, on-resistance spread under 115 ohm over the swing
* The nfet carries the bottom of the swing and fades towards 1.09 V, where a slow pfet leaves the
* resistance high. A 10 um nfet with a 28 um pfet spreads by 101 ohm at sf_0C_1v70, the worst
* corner, where 14/28 um spread by 135 ohm. A wider pfet would add capacitance on mid.
xs22_t1 mid r22_a t1_b t1 vss trim_switch w=10 wp=28
xs22_t0 r22_a r22_b t0_b t0 vss trim_switch w=10 wp=28

* follower
xamp vdd vss skin sk drive ib hold hold_b ota_fc
* loop probe for the stability testbench
rloop drive sk sky130_fd_pr__res_generic_m1 w=1 l=2

* hold switches
xhmid mid hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsk sk hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sallen_key
