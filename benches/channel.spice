* whole channel with its sequencer in co-simulation
* needs the parameters code, en_rise, en_fall, pulse_start and pulse_amp, and the model card sequencer_logic
.include circuits/shaper_analog.spice
.include circuits/sequencer_io.spice
.include circuits/shaper.spice
.include benches/channel_sources.spice

xdut vdd 0 vbl in out en clk trim0 trim1 ready shaper
