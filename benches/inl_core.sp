peak-height linearity at out with the drawn core between the schematic bias, buffer and hold drive
.include circuits/bias.spice
.include circuits/buffer_ab.spice
.include benches/inl_run.spice
.end
