* linearity run shared by the channel and the drawn core
.param in_ac=0 vdd_ac=0 in_amp=0.003 in_delay=100n
.include benches/released.spice

.control
let amplitudes = (3 + 33*vector(10))*1e-3
let index = 0
while index < 10
  let amplitude = amplitudes[index]
  alterparam in_amp = $&amplitude
  reset
  tran 0.5n 1.1u 0 2n
  set wr_singlescale
  set wr_vecnames
  wrdata inl_$&index v(in) v(out) v(xdut.sk)
  let index = index + 1
end

* current drawn from vbl during the full-scale pulse, the last of the loop, and at rest
let vbl_current_ua = -i(vbaseline)*1e6
meas tran vbl_pulse_max_ua max vbl_current_ua
meas tran vbl_pulse_min_ua min vbl_current_ua

* slewing capacity of the buffer's compensated node: its branch current over the capacitor
op
let vbl_rest_ua = -i(vbaseline)*1e6
echo "vbl_rest_ua = $&vbl_rest_ua"
let buffer_branch = @m.xdut.xbuf.xm2.msky130_fd_pr__nfet_01v8[id]
let buffer_cc = @c.xdut.xbuf.xcc2.c1[capacitance]
let buffer_slew_v_per_us = buffer_branch/buffer_cc*1e-6
echo "buffer_slew_v_per_us = $&buffer_slew_v_per_us"
.endc
