.subckt trim_switch outer inner on on_b vss w=20 wp={2*w}
* lvt pair, because the standard devices reach kilohms near mid-rail at ss_0C_1v70
xn outer on inner vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
* own well on the outer terminal, away from vdd
xp outer on_b inner outer sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends trim_switch
