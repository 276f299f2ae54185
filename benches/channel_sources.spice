* supply, inputs and load of the whole channel, every input through a source impedance
* needs the parameters code, en_rise, en_fall, pulse_start and pulse_amp
vsup vdd 0 {vdd}
vbaseline vbl_src 0 0.9
rbaseline vbl_src vbl 10
vinput in_src 0 exp(0.9 {0.9+pulse_amp} {pulse_start} 0.91n {pulse_start} 1u)
rinput in_src in 50
venable en_src 0 pwl(0 0 {en_rise} 0 {en_rise+2n} {vdd} {en_fall} {vdd} {en_fall+2n} 0)
renable en_src en 50
vclock clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clk_src clk 50
vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {vdd*floor(code/2)}
rtrim1 trim1_src trim1 50
cline out 0 20p
