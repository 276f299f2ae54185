.subckt sallen_key vdd vss vbl lp sk ib hold hold_b t0 t0_b t1 t1_b

* r21 string from the driven end
* R21 = R22 = 9.2 k at m = 1 with C21 = 3.5 pF and C22 = 1.84 pF keeps the time constants at half the
* impedance, which halves the resistor noise power and the ripple that the follower input couples in.
xr212 lp r21_a vss sky130_fd_pr__res_high_po w=2 l=17.67  $ r/3 segment, t1
xr211 r21_a r21_b vss sky130_fd_pr__res_high_po w=2 l=8.22  $ r/6 segment, t0
xr210 r21_b mid vss sky130_fd_pr__res_high_po w=2 l=41.32  $ 0.75 r of 9.2 k

* r22 string from the middle node, so no switch loads the follower input
xr222 mid r22_a vss sky130_fd_pr__res_high_po w=2 l=17.67
xr221 r22_a r22_b vss sky130_fd_pr__res_high_po w=2 l=8.22
xr220 r22_b skin vss sky130_fd_pr__res_high_po w=2 l=41.32
xc21 mid sk sky130_fd_pr__cap_mim_m3_1 w=41.65 l=41.65  $ 3.5 pF feedback
xc22 skin vss sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9  $ 1.57 pF, 1.84 pF with the follower input

* trim switches, r21 at the driven end
xs21_t1 lp r21_a t1_b t1 vss trim_switch w=14
xs21_t0 r21_a r21_b t0_b t0 vss trim_switch w=14

* r22 switches from the middle node, on-resistance spread under 115 ohm over the swing
* Both strings take 14 um switches, 102 ohm of spread at tt_25C_1v80, the worst corner. At 20 um
* the capacitance on mid cost 7 dB of rejection at ss_0C_1v70.
xs22_t1 mid r22_a t1_b t1 vss trim_switch w=14
xs22_t0 r22_a r22_b t0_b t0 vss trim_switch w=14

* follower
xamp vdd vss skin sk drive ib hold hold_b ota_fc
* loop probe for the stability testbench
vloop drive sk 0

* hold switches
xhmid mid hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsk sk hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwmid mid vss 20f
cwskin skin vss 20f
cwsk sk vss 30f
.ends sallen_key
