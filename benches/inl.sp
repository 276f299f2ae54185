peak-height linearity at out, ten amplitudes from 3 to 300 mV, hold released by a source
.param in_ac=0 vdd_ac=0 in_amp=0.003 in_delay=100n
.include benches/released.spice

* a spare trim switch of the Sallen-Key strings, swept alone over the swing of its node
* its width must follow the switches in circuits/sallen_key.spice (14 um)
vswitch switch_outer 0 0.9
iswitch switch_inner 0 dc 10u
xswitch switch_outer switch_inner vdd 0 0 trim_switch w=14
.control
let amplitudes = (3 + 33*vector(10))*1e-3
let index = 0
while index < 10
  let amplitude = amplitudes[index]
  alterparam in_amp = $&amplitude
  reset
  tran 0.2n 1.6u
  set wr_singlescale
  set wr_vecnames
  wrdata inl_$&index v(in) v(out)
  let index = index + 1
end

dc vswitch 0.9 1.09 0.005
let switch_ron = (v(switch_outer)-v(switch_inner))/10e-6
meas dc switch_ron_max max switch_ron
meas dc switch_ron_min min switch_ron
let switch_ron_spread_ohm = switch_ron_max - switch_ron_min
echo "switch_ron_spread_ohm = $&switch_ron_spread_ohm"
.endc
.end
