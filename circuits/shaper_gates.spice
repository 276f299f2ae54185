.subckt shaper_gates vdd vss vbl in out en clk trim0 trim1 ready
xsequencer vdd vss clk en hold ready sequencer_gates
xanalog vdd vss vbl in out en hold trim0 trim1 shaper_analog
.ends shaper_gates
