peak-height linearity at out, ten amplitudes from 3 to 300 mV, hold released by a source
.param in_ac=0 vdd_ac=0 in_amp=0.003 in_delay=100n
.include benches/released.spice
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
.endc
.end
