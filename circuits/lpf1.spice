.subckt lpf1 vdd vss vbl pz lp ib hold hold_b t0 t0_b t1 t1_b

* input resistor string, segments at the virtual ground
xr110 pz r11_b vss sky130_fd_pr__res_high_po w=1 l=30.96  $ 0.75 r of 13.9 k
xr111 r11_b r11_a vss sky130_fd_pr__res_high_po w=1 l=5.97  $ r/6 segment, t0
xr112 r11_a vg vss sky130_fd_pr__res_high_po w=1 l=13.11  $ r/3 segment, t1

* feedback string, segments at the virtual ground
xr120 lp r12_b vss sky130_fd_pr__res_high_po w=1 l=63.08  $ 0.75 r of 27.8 k, gain 2
xr121 r12_b r12_a vss sky130_fd_pr__res_high_po w=1 l=13.11  $ r/6 segment, t0
xr122 r12_a vg vss sky130_fd_pr__res_high_po w=1 l=27.39  $ r/3 segment, t1
xc1 lp vg sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30  $ 0.92 pF, first-order pole

* trim switches, where the swing is a few mV
xs11_t0 r11_b r11_a t0_b t0 vss trim_switch w=20
xs11_t1 r11_a vg t1_b t1 vss trim_switch w=20
xs12_t0 r12_b r12_a t0_b t0 vss trim_switch w=20
xs12_t1 r12_a vg t1_b t1 vss trim_switch w=20

* amplifier
xamp vdd vss vbl vg drive ib hold hold_b opamp_fc
* loop probe for the stability testbench
vloop drive lp 0

* hold switches
xhvg vg hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhlp lp hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwvg vg vss 20f
cwlp lp vss 30f
.ends lpf1
