.subckt opamp_fc vdd vss inp inn out ib pd pd_b

* bias
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference
* Sink bias_p hard. The load turns on as bias_p falls while stage1 is still low, so out runs to vdd at wake,
* and a slow fall stretches that spike into a baseline error after the filter.
xbias_sink_p bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA, fast pbias wake
xbias_diode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=9.1 l=1 ad=2.64 as=2.64 pd=18.78 ps=18.78 $ sets 95 uA sources, 0.26 V overdrive keeps bias_p light
xbias_source_nc casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=1 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ 5 uA
xbias_diode_nc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 0.34 V across the sinks at ss

* pmos cascode gate
* The cascode gate is referred to vss and the pfet cascodes sit in wells tied to their sources, so the fold
* nodes stay still when vdd moves. With the gate on a diode from vdd they carried 94% of the ripple at
* 1 MHz, and the overlap of the inverting input device coupled it into the virtual ground.
xbias_source_pc casc_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=2 ad=0.54 as=0.54 pd=4.28 ps=4.28 $ 3.5 uA
xbias_res_pc1 casc_p res_pc1 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ 68 k as 12 drawn units, fold 0.33 V below vdd at ss
xbias_res_pc2 res_pc1 res_pc2 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc3 res_pc2 res_pc3 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc4 res_pc3 res_pc4 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc5 res_pc4 res_pc5 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc6 res_pc5 res_pc6 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc7 res_pc6 res_pc7 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc8 res_pc7 res_pc8 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc9 res_pc8 res_pc9 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc10 res_pc9 res_pc10 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc11 res_pc10 res_pc11 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit
xbias_res_pc12 res_pc11 vss vss sky130_fd_pr__res_high_po w=1 l=16.26 $ string unit

* input pair and tail
* The pair's gate area sets the offset that reaches out. A long pair of the same area puts its channel
* charge into the loop's phase near crossover, so the area is taken in width.
* The tail gate is delayed so that the folding sources are on before the pair draws current at release.
* An undelayed tail emptied the fold nodes, and their recovery through the wide pair kicked the virtual
* ground, so a pulse 0.45 us after release came out 6% low at ss_0C_1v70.
xbias_res_tail1 ib tail_1 vss sky130_fd_pr__res_high_po w=1 l=18.695 $ 148 k in 23 drawn units, about 40 ns on the tail gate
xbias_res_tail2 tail_1 tail_2 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail3 tail_2 tail_3 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail4 tail_3 tail_4 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail5 tail_4 tail_5 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail6 tail_5 tail_6 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail7 tail_6 tail_7 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail8 tail_7 tail_8 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail9 tail_8 tail_9 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail10 tail_9 tail_10 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail11 tail_10 tail_11 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail12 tail_11 tail_12 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail13 tail_12 tail_13 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail14 tail_13 tail_14 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail15 tail_14 tail_15 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail16 tail_15 tail_16 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail17 tail_16 tail_17 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail18 tail_17 tail_18 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail19 tail_18 tail_19 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail20 tail_19 tail_20 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail21 tail_20 tail_21 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail22 tail_21 tail_22 vss sky130_fd_pr__res_high_po w=1 l=18.695
xbias_res_tail23 tail_22 tail_gate vss sky130_fd_pr__res_high_po w=1 l=18.695
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 140 uA, input edge slewing
xpair_n fold_mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 4x area halves offset, short for phase
xpair_p fold_out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 4x area halves offset, short for phase

* folded cascode
xsource_mirror fold_mirror bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 95 uA, long for low gm against the pair
xsource_out fold_out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=2 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 95 uA, long for low gm against the pair
xcasc_p_mirror mirror casc_p fold_mirror fold_mirror sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_p_out stage1 casc_p fold_out fold_out sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_n_mirror mirror casc_n sink_mirror vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches output cascode
xcasc_n_out stage1 casc_n sink_out vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries compensation current, sink_out pole high
* The sinks stay short. A longer mirror lowers the mirror pole under crossover and costs gain margin.
xsink_mirror sink_mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 uA, mirror pole high
xsink_out sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 uA, mirror pole high

* class-a output stage
xdriver out stage1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 mS at 150 uA, output pole
xload out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 150 uA source

* cascode compensation
* Both capacitors return to vss or to the cascode source, never to a vdd-referred node, to keep vdd off the output.
* xdamp slows the inner loop through xcasc_n_out, which otherwise peaks near 600 MHz and closes the outer loop a second time.
xcomp out sink_out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 0.99 pF, scaled with the pair's gm, keeps the loop gain at 2 MHz
xdamp vss stage1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, inner loop damping

* power-down
* casc_p needs no switch, because its resistor pulls it to vss once the sources are off.
xoff_ib ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_casc_n casc_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_stage1 stage1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_bias_p bias_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
