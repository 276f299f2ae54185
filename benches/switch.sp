on-resistance of a spare Sallen-Key trim switch over the swing of its node

vsup vdd 0 {vdd}

* its widths must follow the switches in circuits/sallen_key.spice (10 um nfet, 28 um pfet)
vswitch switch_outer 0 0.9
iswitch switch_inner 0 dc 10u
xswitch switch_outer switch_inner vdd 0 0 trim_switch w=10 wp=28
.control
dc vswitch 0.9 1.09 0.005
let switch_ron = (v(switch_outer)-v(switch_inner))/10e-6
meas dc switch_ron_max max switch_ron
meas dc switch_ron_min min switch_ron
let switch_ron_spread_ohm = switch_ron_max - switch_ron_min
echo "switch_ron_spread_ohm = $&switch_ron_spread_ohm"
.endc
.end
