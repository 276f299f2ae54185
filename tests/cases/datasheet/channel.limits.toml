kind = "models"
kit = "sky130"

[[corner]]
name = "tt_25C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_0C_1v70"
process = "ss"
vdd = 1.7
temp = 0

[[corner]]
name = "ff_70C_1v90"
process = "ff"
vdd = 1.9
temp = 70

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
about = "lowest supply rejection"

[[spec]]
name = "psrr_mismatch"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
samples = 8
about = "the same over samples"

[[spec]]
name = "psrr_10meg"
figure = "psrr.psrr_10meg_db"
min = 30
unit = "dB"
stretch = true
about = "rejection at 10 MHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt_25C_1v80"]
reason = "no process corner"
about = "failed checks | of the bench"
