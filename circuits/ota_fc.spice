.subckt ota_fc vdd vss inp inn out ib pd pd_b

* bias
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference
xbias_sink_p bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, fast pbias wake
xbias_diode_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20.2 l=2 ad=5.86 as=5.86 pd=40.98 ps=40.98 $ sets 80 uA sources
xbias_source_nc casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.7 uA
xbias_diode_nc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 0.35 V sink headroom

* pmos cascode gate
* The cascode gate is referred to vss, so the fold nodes stay still when vdd moves. A gate that
* followed vdd put the ripple on the drains of the input pair, and the overlap of the input device
* coupled it into the Sallen-Key input node (-39 dB from vdd to out at 1 MHz at ss_0C_1v70).
xbias_source_pc casc_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.7 uA
xbias_res_pc1 casc_p res_pc1 vss sky130_fd_pr__res_high_po w=1 l=16.26 $ 68 k as 12 drawn units, fold 0.35 V below vdd at ss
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
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 124 uA
xpair_p fold_mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for gm and 1/f
xpair_n fold_out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for gm and 1/f

* folded cascode
* The pmos cascodes sit in their own wells tied to their sources, so vdd reaches the fold nodes
* neither through body effect nor through a drain junction on out.
xsource_mirror fold_mirror bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 uA, low gm and 1/f
xsource_out fold_out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 80 uA, low gm and 1/f
xcasc_p_mirror mirror casc_p fold_mirror fold_mirror sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_p_out out casc_p fold_out fold_out sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short, fold pole high
xcasc_n_mirror mirror casc_n sink_mirror vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches output cascode
xcasc_n_out out casc_n sink_out vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short, low drain load
xsink_mirror sink_mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 uA, low gm against noise
xsink_out sink_out mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 18 uA, low gm against noise

* output load
* C21 returns to a 4.6 kohm node, so above a few MHz the follower sees little capacitance and needs its own.
xload vss out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, crossover 80 MHz

* power-down
* casc_p needs no switch, because its resistor pulls it to vss once the sources are off.
xoff_ib ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_casc_n casc_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_bias_p bias_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
