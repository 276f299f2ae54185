| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest supply rejection | at least 40 | 48.9 | dB | ss_0C_1v70 | 48.9 | 51.9 | met on the schematic |
| the same over samples | at least 40 | 49.3 | dB | tt_25C_1v80 sample 2 | 49.3 | 52.4 | met on the schematic |
| rejection at 10 MHz | at least 30 | 25.1 | dB | ss_0C_1v70 | 25.1 | 29.2 | missed on the schematic (stretch) |
| failed checks \| of the bench | at most 0 | 0 |  | tt_25C_1v80 | 0 | 0 | met |
| switch spread | at most 115 |  | ohm |  |  |  | not measured |
| wiring capacitors | at least 1 | 1028 |  | tt_25C_1v80 | 1028 | 1028 | met on the schematic |
