.subckt opamp_fc vdd vss inp inn out ib pd pd_b

* bias
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference
* Sink bias_p hard. The load turns on as bias_p falls while stage1 is still low, so out runs to vdd at wake,
* and a slow fall stretches that spike into a baseline error after the filter.
xbias_sink_p bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA, fast pbias wake
xbias_diode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24.75 l=1 ad=7.18 as=7.18 pd=50.08 ps=50.08 $ sets 95 uA sources
xbias_sink_pc casc_p ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xbias_diode_pc casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 0.3 V source headroom
xbias_source_nc casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA
xbias_diode_nc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 0.3 V sink headroom

* input pair and tail
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 140 uA, input edge slewing
xpair_n fold_mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large against 1/f
xpair_p fold_out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large against 1/f

* folded cascode
xsource_mirror fold_mirror bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 95 uA, low 1/f
xsource_out fold_out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 95 uA, low 1/f
xcasc_p_mirror mirror casc_p fold_mirror vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_p_out stage1 casc_p fold_out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_n_mirror mirror casc_n sink_mirror vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches output cascode
xcasc_n_out stage1 casc_n sink_out vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries compensation current
xsink_mirror sink_mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 uA, mirror pole high
xsink_out sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 uA, mirror pole high

* class-a output stage
xdriver out stage1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 mS at 150 uA, output pole
xload out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 150 uA source

* cascode compensation
* Both capacitors return to vss or to the cascode source, never to a vdd-referred node, to keep vdd off the output.
* xdamp slows the inner loop through xcasc_n_out, which otherwise peaks near 600 MHz and closes the outer loop a second time.
xcomp out sink_out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ 0.62 pF, crossover 160 MHz
xdamp vss stage1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, inner loop damping

* power-down
xoff_ib ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_casc_n casc_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_stage1 stage1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_bias_p bias_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_casc_p casc_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
