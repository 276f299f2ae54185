.subckt bias vdd vss en en_b ib_pz ib_lp ib_sk ib_buf

* diode branch
xpa1 pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source, long for match
xpa2 na vc pa vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, same vds as outputs
xn1 na na vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, moderate inversion

* resistor branch
xpb1 pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xpb2 pb vc pbs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode through the cascode
vsense pb nd 0
xn2a nd na rs vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k = 4 units
xn2b nd na rs vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k = 4 units
xn2c nd na rs vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k = 4 units
xn2d nd na rs vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ k = 4 units
xr rs vss vss sky130_fd_pr__res_high_po w=1.41 l=47 $ sets 5 uA at tt
c1 rs vss 10f $ wire

* cascode gate
xpc vc vc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, leaves 0.3 V on sources
xnc vc na vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the unit
c2 vc vss 20f $ wire

* outputs, two units each
xpz1 pz1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xpz2 pz1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xpz3 ib_pz vc pz1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
xlp1 lp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xlp2 lp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xlp3 ib_lp vc lp1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
xsk1 sk1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xsk2 sk1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xsk3 ib_sk vc sk1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
xbf1 bf1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xbf2 bf1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
xbf3 ib_buf vc bf1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode
c3 pb vss 50f $ wire

* start-up
* The sense node s is held high by its capacitor and the leakage of xsr and is pulled low by xsd once na
* carries current. Once the reference runs, its only current is the leakage of xsr that xsd sinks
* (1 nA at tt_25C_1v80, 0.13 uA at ff_70C_1v90).
* xsd is weak and s is large so that the kick lasts a few hundred ns. A 10 ns kick left the reference near
* zero current at ss_0C_1v70, and the gates on pb then took 2 us to charge.
* A collapse with en high is rearmed by the leakage of xsr, in about 10 us at ff_70C_1v90 but in hundreds
* of us at 25 C. Toggling en rearms it at once.
xsr s en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rearms while off, leaks high
xcs s vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ follows vdd on power-up
xsd s na vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/40 of the unit, slow
xg1 kick s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of s and en
xg2 kick en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of s and en
xg3 kick s g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of s and en
xg4 g3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of s and en
xinj na kick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls na up until s falls
c4 s vss 5f $ wire

* enable
xoff1 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources off
xoff2 vc en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes off
xoff3 na en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks off
.ends
