loop gain and phase margin of every feedback amplifier in place, Tian's two-injection method
.param in_ac=0 vdd_ac=0 in_amp=0 in_delay=100n
.include benches/released.spice

* voltage injection across each drawn stage's loop resistor, which holds no source of its own
* Each stage brings its drive net out as a port, so the probe names hold in the schematic and in the
* flat extracted core.
vprobe_pz xdut.xcore.pz_drive xdut.xcore.pz dc 0 ac 0
vprobe_lpf xdut.xcore.lp_drive xdut.xcore.lp dc 0 ac 0
vprobe_sk xdut.xcore.sk_drive xdut.sk dc 0 ac 0

* current injection at the loaded side of each loop probe
iinject_pz 0 xdut.xcore.pz dc 0 ac 0
iinject_lpf 0 xdut.xcore.lp dc 0 ac 0
iinject_sk 0 xdut.sk dc 0 ac 0
iinject_buf 0 out dc 0 ac 0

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

* pz loop
alter vprobe_pz acmag=1
ac dec 40 1k 1g
let tv = -v(xdut.xcore.pz_drive)/v(xdut.xcore.pz)
alter vprobe_pz acmag=0
alter iinject_pz acmag=1
ac dec 40 1k 1g
alter iinject_pz acmag=0
let ia = i(vprobe_pz)
let ti = -ia/(1+ia)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
* negative feedback starts near zero phase
if abs(loop_phase[0]) > 90
  echo "error: pz loop phase at low frequency is $&loop_phase[0] deg"
  quit 1
end
meas ac ugf_pz_hz when loop_db=0
meas ac phase_pz find loop_phase when loop_db=0
* a loop that rises through 0 dB again higher up is judged at its last crossing too
meas ac phase_last_pz find loop_phase when loop_db=0 cross=last
meas ac loop2meg_pz find loop_mag at=2meg
let pm_pz_deg = 180 + min(phase_pz, phase_last_pz)
echo "pm_pz_deg = $&pm_pz_deg"

* lpf loop
alter vprobe_lpf acmag=1
ac dec 40 1k 1g
let tv = -v(xdut.xcore.lp_drive)/v(xdut.xcore.lp)
alter vprobe_lpf acmag=0
alter iinject_lpf acmag=1
ac dec 40 1k 1g
alter iinject_lpf acmag=0
let ia = i(vprobe_lpf)
let ti = -ia/(1+ia)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
* negative feedback starts near zero phase
if abs(loop_phase[0]) > 90
  echo "error: lpf loop phase at low frequency is $&loop_phase[0] deg"
  quit 1
end
meas ac ugf_lpf_hz when loop_db=0
meas ac phase_lpf find loop_phase when loop_db=0
* a loop that rises through 0 dB again higher up is judged at its last crossing too
meas ac phase_last_lpf find loop_phase when loop_db=0 cross=last
meas ac loop2meg_lpf find loop_mag at=2meg
let pm_lpf_deg = 180 + min(phase_lpf, phase_last_lpf)
echo "pm_lpf_deg = $&pm_lpf_deg"

* sk loop
alter vprobe_sk acmag=1
ac dec 40 1k 1g
let tv = -v(xdut.xcore.sk_drive)/v(xdut.sk)
alter vprobe_sk acmag=0
alter iinject_sk acmag=1
ac dec 40 1k 1g
alter iinject_sk acmag=0
let ia = i(vprobe_sk)
let ti = -ia/(1+ia)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
* negative feedback starts near zero phase
if abs(loop_phase[0]) > 90
  echo "error: sk loop phase at low frequency is $&loop_phase[0] deg"
  quit 1
end
meas ac ugf_sk_hz when loop_db=0
meas ac phase_sk find loop_phase when loop_db=0
* a loop that rises through 0 dB again higher up is judged at its last crossing too
meas ac phase_last_sk find loop_phase when loop_db=0 cross=last
meas ac loop2meg_sk find loop_mag at=2meg
let pm_sk_deg = 180 + min(phase_sk, phase_last_sk)
echo "pm_sk_deg = $&pm_sk_deg"

* buf loop
alter @v.xdut.xbuf.vloop[acmag]=1
ac dec 40 1k 1g
let tv = -v(xdut.xbuf.drive)/v(out)
alter @v.xdut.xbuf.vloop[acmag]=0
alter iinject_buf acmag=1
ac dec 40 1k 1g
alter iinject_buf acmag=0
let ia = i(v.xdut.xbuf.vloop)
let ti = -ia/(1+ia)
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
* negative feedback starts near zero phase
if abs(loop_phase[0]) > 90
  echo "error: buf loop phase at low frequency is $&loop_phase[0] deg"
  quit 1
end
meas ac ugf_buf_hz when loop_db=0
meas ac phase_buf find loop_phase when loop_db=0
* a loop that rises through 0 dB again higher up is judged at its last crossing too
meas ac phase_last_buf find loop_phase when loop_db=0 cross=last
meas ac loop2meg_buf find loop_mag at=2meg
let pm_buf_deg = 180 + min(phase_buf, phase_last_buf)
echo "pm_buf_deg = $&pm_buf_deg"
.endc
.end
