supply rejection of the channel, vdd to out
.param in_ac=0 vdd_ac=1 in_amp=0 in_delay=100n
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
ac dec 20 1k 100meg
let rejection = -db(v(out))
meas ac psrr_db min rejection from=10k to=1meg
meas ac psrr_10meg_db find rejection at=10meg
meas ac psrr_10k_db find rejection at=10k
set wr_singlescale
set wr_vecnames
wrdata psrr_curve rejection
.endc
.end
