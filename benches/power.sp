active power and power-down current of the whole channel
.param code=2 en_rise=0.1u en_fall=7u pulse_start=1 pulse_amp=0.3
.include benches/channel_gates.spice
.control
save i(vsup) v(vdd) v(ready) v(xdut.hold)
tran 1n 9.5u 0 2n
let half = v(vdd)[0]/2
meas tran ready_active find v(ready) at=6u
meas tran ready_asleep find v(ready) at=9u
meas tran hold_active find v(xdut.hold) at=6u
meas tran hold_asleep find v(xdut.hold) at=9u
* both windows must see the state that they claim
if (ready_active < half) | (ready_asleep > half)
  echo "error: ready is $&ready_active V awake and $&ready_asleep V asleep"
  quit 1
end
if (hold_active > half) | (hold_asleep < half)
  echo "error: hold is $&hold_active V awake and $&hold_asleep V asleep"
  quit 1
end
meas tran supply_active avg i(vsup) from=5.5u to=6.5u
meas tran supply_asleep avg i(vsup) from=8.5u to=9.5u
let power_mw = -supply_active*v(vdd)[0]*1000
let powerdown_ua = -supply_asleep*1e6
echo "power_mw = $&power_mw"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
