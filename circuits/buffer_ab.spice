.subckt buffer_ab vdd vss inp out vbl ib pd pd_b

* bias from ib
* Every bias device is 2 um long so that the lines carry less relative current noise.
xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink, 10 ua
xnbp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 3 units, fast release
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40.5 l=2 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ 3 units
xnbc vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 units, fast release
xpbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ narrow, 0.3 v on sources
xcbp vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ quiet cascode gate

* input pair and folded cascode
* The nmos cascode gates sit on vbl. Noise on these gates reaches out through the compensation
* capacitor at s2, and a gate biased from ib through 30 kohm put about 300 uV rms on out.
* The capacitor's current enters at the cascode source, so the cascode's gm over the capacitor is a
* pole of the output stage's local loop. The lvt cascodes give a larger gm at 80 ua and lift s2 to
* about 0.3 V, which lets the mirror run at a lower gm and noise.
xt tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 14 units, 140 ua
xin1 f1 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ 2 units of 40/2, four times the first pair's area against offset
xin2 f2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 $ 2 units of 40/2, four times the first pair's area against offset
xf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=202.5 l=2 nf=15 ad=31.32 as=31.32 pd=220.6 ps=220.6 $ 15 units, 150 ua
xf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=202.5 l=2 nf=15 ad=31.32 as=31.32 pd=220.6 ps=220.6 $ 15 units, 150 ua
xc1 a1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xc2 gp vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xc3 a1 vbl s1 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ matches xc4
xc4 gp vbl s2 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ lvt and wide, low impedance at s2
xm1 s1 a1 vss vss sky130_fd_pr__nfet_01v8 w=34 l=2 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ 80 ua, narrow for a low gm against noise
xm2 s2 a1 vss vss sky130_fd_pr__nfet_01v8 w=34 l=2 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ 80 ua, narrow for a low gm against noise
c1 gp vss 20f $ wire
c2 fb vss 10f $ wire

* compensation
* Only the nmos cascode source takes the capacitor. The pmos side (f2) follows vdd and would inject
* the supply ripple through the capacitor into gp, which cost 25 dB of rejection at 1 MHz.
* The capacitor slews at the 80 uA mirror branch over its value, which must stay above twice the
* steepest rise of a full-scale pulse at out (6.5 v/us) at every corner.
xcc2 out s2 sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2 $ 3.4 pf, 23 v/us slew at tt
* Without the snubber the loop through the compensation capacitor and gp rings near 90 MHz
* and the whole loop oscillates there, though its gain crosses 0 dB at 10 MHz with 100 degrees.
* Below its corner the snubber's capacitor adds to gp and lowers the output stage's pole. With 4 pF
* the closed-loop gain rose 1.3% near 4.5 MHz and fell 3 dB at 13.7 MHz (tt_25C_1v80).
xcsn gp sn sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pf to vdd
xrsn sn vdd vss sky130_fd_pr__res_high_po w=1.41 l=11 $ 2.8 k

* class-ab drive
* The pull-down gate gn gets ib_ab less a fifth of the pull-up current, so the pull-down falls
* as the pull-up rises. Quiescent current is 5 x ib_ab / 2, the largest pull is 5 x ib_ab.
xpr dr gp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pull-up unit
xnr dr dr vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies pull-up current
xnr2 gn dr vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ subtracts it at gn
xpab gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=81 l=2 nf=6 ad=11.75 as=15.66 pd=82.74 ps=110.3 $ ib_ab, 6 units, 60 ua
xnd gn gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pull-down unit
c3 gn vss 10f $ wire

* output
* The pull-up is 0.5 um long, not minimum. At 0.18 um its drain conductance passed vdd to out
* at -46 dB at 1 MHz (ff_70C_1v90).
xpo drive gp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=5 ad=18.56 as=27.84 pd=129.2 ps=193.7 $ 5 pull-up units
xno drive gn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 5 pull-down units
c4 out vss 50f $ wire
* loop probe for the stability testbench
vloop drive out 0

* gain 1 + r2/r1 from one unit resistor, a step of 0.04 for each unit in r2
xr1_01 fb r1_1 vss sky130_fd_pr__res_high_po w=2.82 l=1.5 $ 25 units, 7.9k against thermal noise
xr1_02 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_03 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_04 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_05 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_06 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_07 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_08 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_09 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr1_25 r1_24 vbl vss sky130_fd_pr__res_high_po w=2.82 l=1.5

xr2_01 out r2_1 vss sky130_fd_pr__res_high_po w=2.82 l=1.5 $ r2 = 27 units, gain 2.08, centres full scale on 350 mV over the corners
xr2_02 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_03 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_04 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_05 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_06 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_07 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_08 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_09 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=2.82 l=1.5
xr2_27 r2_26 fb vss sky130_fd_pr__res_high_po w=2.82 l=1.5

* hold
xh out pd vbl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ties out to vbl
xd1 ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off, takes ib
xd3 a1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off
xd4 gn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down off
xd5 vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources off
xd6 vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes off
xd7 gp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up off
.ends
