peak-height linearity at out, ten amplitudes from 3 to 300 mV, hold released by a source
.include benches/inl_run.spice
.end
