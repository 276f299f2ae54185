.subckt shaper_core vdd vss vbl in sk hold hold_b t0 t0_b t1 t1_b ib_pz ib_lp ib_sk
xpz vdd vss vbl in pz pz_drive ib_pz hold hold_b t0 t0_b t1 t1_b pz_stage
xlp vdd vss vbl pz lp lp_drive ib_lp hold hold_b t0 t0_b t1 t1_b lpf1
xsk vdd vss vbl lp sk sk_drive ib_sk hold hold_b t0 t0_b t1 t1_b sallen_key
.ends shaper_core
