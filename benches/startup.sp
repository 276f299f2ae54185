start-up of the bias reference, slow supply ramp with en high against en rising on a settled supply
.include circuits/shaper_analog.spice

.param ramp=100u en_start=0 en_ramp=100u
vsup vdd 0 pwl(0 0 {ramp} {vdd})
venable en_src 0 pwl(0 0 {en_start} 0 {en_start+en_ramp} {vdd})
renable en_src en 50
* hold follows the supply, as the sequencer holds the channel while en is low
vhold hold_src 0 pwl(0 0 {ramp} {vdd})
rhold hold_src hold 50
vbaseline vbl_src 0 0.9
rbaseline vbl_src vbl 10
vinput in 0 0.9
vtrim0 trim0 0 0
vtrim1 trim1 0 0
cline out 0 20p
xdut vdd 0 vbl in out en hold trim0 trim1 shaper_analog

.control
* reference: supply settled, then en rises
alterparam ramp=1u
alterparam en_start=20u
alterparam en_ramp=2n
reset
tran 10n 40u
* averaged, because a point value of the branch current carries the integrator's ripple
meas tran iref_settled avg i(v.xdut.xbias.vsense) from=36u to=40u
meas tran iref_half when i(v.xdut.xbias.vsense)=2.5u rise=1
let start_us = (iref_half - 20u)*1e6
echo "start_us = $&start_us"

* slow ramp, en high with the supply
alterparam ramp=100u
alterparam en_start=0
alterparam en_ramp=100u
reset
tran 50n 150u
meas tran iref_ramp avg i(v.xdut.xbias.vsense) from=146u to=150u

let iref_ua = tran1.iref_settled*1e6
echo "iref_ua = $&iref_ua"
* the reference must itself be biased, or the ratio means nothing
if tran1.iref_settled < 2.5u
  echo "error: reference current $&iref_ua uA, below half the design current"
  quit 1
end
let iref_ratio = iref_ramp/tran1.iref_settled
echo "iref_ratio = $&iref_ratio"
.endc
.end
