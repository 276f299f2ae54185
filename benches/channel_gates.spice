* whole channel with its sequencer as kit cells at transistor level
* needs the parameters code, en_rise, en_fall, pulse_start and pulse_amp, and make rtl
.include circuits/shaper_analog.spice
.include build/rtl/sequencer_cells.spice
.include circuits/sequencer_gates.spice
.include circuits/shaper_gates.spice
.include benches/channel_sources.spice

xdut vdd 0 vbl in out en clk trim0 trim1 ready shaper_gates
