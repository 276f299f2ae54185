on-resistance of a trim switch of the Sallen-Key strings over the swing of its node
.param width=20
vsup vdd 0 {vdd}
vouter outer 0 0.9
iload inner 0 dc 10u
xswitch outer inner vdd 0 0 trim_switch w={width}
.control
dc vouter 0.9 1.09 0.005
let ron = (v(outer)-v(inner))/10e-6
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
let ron_spread_ohm = ron_max_ohm - ron_min_ohm
echo "ron_spread_ohm = $&ron_spread_ohm"
.endc
.end
