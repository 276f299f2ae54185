.subckt shaper_analog vdd vss vbl in out en hold trim0 trim1

* enable
xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
xenp en_b vss vss vdd vdd en_i sky130_fd_sc_hd__inv_2

* hold lines, each drives about 30 switch and power-down gates
xholdb hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_4
xholdp hold_b vss vss vdd vdd hold_i sky130_fd_sc_hd__inv_4

* trim code, from a filtered supply
* A high trim line carries the supply of its inverter, and the switch gates at the virtual grounds pass
* that ripple into the stages. The inverters draw only leakage, so 300 kohm and 10 pF (53 kHz) ahead of
* them cost nothing, and with the line filters below they take the ripple at 1 MHz down by 31 dB.
xrtrim vdd vdd_trim vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 k
xctrim vdd_trim vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7  $ 10 pF
xt0b trim0 vss vss vdd_trim vdd_trim t0_b_drive sky130_fd_sc_hd__inv_2
xt0p t0_b_drive vss vss vdd_trim vdd_trim t0_drive sky130_fd_sc_hd__inv_2
xt1b trim1 vss vss vdd_trim vdd_trim t1_b_drive sky130_fd_sc_hd__inv_2
xt1p t1_b_drive vss vss vdd_trim vdd_trim t1_drive sky130_fd_sc_hd__inv_2

* trim line filters
* A high line is vdd through the inverter, and its ripple reached the strings through the switch gates
* (3 dB of rejection at 1 MHz). Each line gets a 530 kHz low-pass to vss (0.3 us), which a code change
* between spills settles through in about 2 us.
xrt0 t0_drive t0 vss sky130_fd_pr__res_high_po w=0.35 l=300  $ 300 k
xrt0b t0_b_drive t0_b vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt1 t1_drive t1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrt1b t1_b_drive t1_b vss sky130_fd_pr__res_high_po w=0.35 l=300
xct0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
xct0b t0_b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xct1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xct1b t1_b vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* reference
xbias vdd vss en_i en_b ib_pz ib_lp ib_sk ib_buf bias

* shaping
xcore vdd vss vbl in sk hold_i hold_b t0 t0_b t1 t1_b ib_pz ib_lp ib_sk shaper_core

* line driver
xbuf vdd vss sk out vbl ib_buf hold_i hold_b buffer_ab

* wire
cwsk sk vss 50f
cwhold hold_i vss 100f
cwholdb hold_b vss 100f
.ends shaper_analog
