* channel enabled with hold released by a source, for the ac, noise and linearity testbenches
* needs the parameters vdd_ac, in_ac, in_amp and in_delay
.include circuits/shaper_analog.spice

vsup vdd 0 dc {vdd} ac {vdd_ac}
vbaseline vbl_src 0 0.9
rbaseline vbl_src vbl 10
vinput in_src 0 dc 0.9 ac {in_ac} exp(0.9 {0.9+in_amp} {in_delay} 0.91n {in_delay} 1u)
rinput in_src in 50
venable en_src 0 {vdd}
renable en_src en 50
vhold hold_src 0 0
rhold hold_src hold 50
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {vdd}
rtrim1 trim1_src trim1 50
cline out 0 20p

xdut vdd 0 vbl in out en hold trim0 trim1 shaper_analog
