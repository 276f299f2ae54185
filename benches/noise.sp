output noise of the channel, a .noise estimate
.param in_ac=1 vdd_ac=0 in_amp=0 in_delay=100n
.include benches/released.spice
.control
op
let op_current_ma = -i(vsup)*1000
let op_offset_mv = (v(out)-v(vbl))*1000
let op_iref_ua = i(v.xdut.xbias.vsense)*1e6
echo "op_current_ma = $&op_current_ma"
echo "op_offset_mv = $&op_offset_mv"
echo "op_iref_ua = $&op_iref_ua"
* a held or unbiased operating point voids the run
if (op_current_ma < 0.7) | (abs(op_iref_ua) < 2.5) | (abs(op_offset_mv) > 100)
  echo "error: operating point out of bounds"
  quit 1
end
noise v(out) vinput dec 20 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_curve onoise_spectrum
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
