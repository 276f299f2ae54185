.subckt sallen_key vdd vss vbl lp sk ib hold hold_b t0 t0_b t1 t1_b

* r21 string from the driven end
xr212 lp r21_a vss sky130_fd_pr__res_high_po w=1 l=17.73  $ r/3 segment, t1
xr211 r21_a r21_b vss sky130_fd_pr__res_high_po w=1 l=8.28  $ r/6 segment, t0
xr210 r21_b mid vss sky130_fd_pr__res_high_po w=1 l=41.36  $ 0.75 r of 18.4 k

* r22 string from the middle node, so no switch loads the follower input
xr222 mid r22_a vss sky130_fd_pr__res_high_po w=1 l=17.73
xr221 r22_a r22_b vss sky130_fd_pr__res_high_po w=1 l=8.28
xr220 r22_b skin vss sky130_fd_pr__res_high_po w=1 l=41.36
xc21 mid sk sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41  $ 1.75 pF feedback
xc22 skin vss sky130_fd_pr__cap_mim_m3_1 w=20.14 l=20.14  $ 0.82 pF, 0.92 pF with the node's parasitics

* trim switches, r21 at the driven end
* Each pfet sits in its own well tied to its outer terminal. A well on vdd put
* supply ripple into the strings, -44 dB from vdd to sk at 1 MHz at ss_0C_1v70.
xn211 lp t1_b r21_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp211 lp t1 r21_a lp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn210 r21_a t0_b r21_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp210 r21_a t0 r21_b r21_a sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* r22 switches sit on a swinging node, so they are kept small to hold the vdd junction off mid
xn221 mid t1_b r22_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on-resistance change under 115 ohm
xp221 mid t1 r22_a mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn220 r22_a t0_b r22_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp220 r22_a t0 r22_b r22_a sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
