# ennea-shaper

ennea-shaper is a one-channel semi-Gaussian pulse shaper with a 100 ns peaking time, on SKY130 at 1.8 V.
It shapes the energy pulse of a photomultiplier for an in-beam PET readout chip, sleeps between spills and
wakes at a defined instant. A pole-zero stage cancels the detector's 1 us decay, a third-order Bessel
low-pass follows as a first-order active stage and a unity-gain Sallen-Key stage, and a class-AB buffer
restores the gain and drives a 20 pF line. A beta-multiplier reference biases the channel, and a small
sequencer releases it from hold after a counted delay and raises ready.

```
                trim[1:0]: every shaping resistor x (0.75 + T/6)               hold (every stage)
                       |                                                          |
 in --[ pole-zero ]-- pz --[ first-order x(-2) ]-- lp --[ Sallen-Key x1 ]-- sk --[ class-AB x2.08 ]-- out (20 pF)
      Rpz Cpz = 1 us       pole R12 C1                  f0, Q                     R2/R1 from unit resistors
      Rs in series with Cpz
      |<------------------------------ shaper_core ------------------------------>|
 vbl (0.9 V, from the bench) is the reference of every stage
 en --> bias (beta multiplier, start-up, enable) --> 10 uA to each amplifier
 en, clk (20 MHz) --> sequencer --> hold, ready
```

## Results

Every figure in this section comes from the records of CI's sign-off run, `signoff run signoff/shaper.toml`
and `signoff run signoff/shaper_core.toml` (the runs in `make test`). Each row is judged at tt_25C_1v80,
ss_0C_1v70 and ff_70C_1v90 unless it names tt alone. The mismatch rows take eight fixed-seed samples at
tt, and the three-sigma row thirty. Every whole-channel row ran the drawn core as Magic extracts it
(capacitance only, 1483 wiring capacitors) between the schematic bias, buffer, hold drive and sequencer
interface, which keep their junction areas and estimated wire loads. signoff labels these rows "on the
schematic", because the bias and the buffer are not drawn. The switch row holds one trim switch alone as a
schematic, the stress row simulates the drawn fingers at the schematic's operating point, and the
sequencer's rows run the RTL and the routed layout. The schematic view of the channel
(`signoff sim ... --schematic`) is not part of the sign-off run and is not given here. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives every row's minimum, typical and maximum from the same records,
with its curves.

| row | limit | tt_25C_1v80 | over the corners or samples | status |
|---|---|---|---|---|
| peaking time, 300 mV input, best code | 75 to 130 ns | 96.0 ns | 96.0 to 104.9 ns | met |
| tail from 500 ns after the peak, best code | 1% at most | 0.21% | 0.13 to 0.29% | met |
| tail at the default code 10 (stretch) | printed | 0.88% | 0.56 to 2.63% | printed |
| full scale at tt (function_tt) | 332.5 to 367.5 mV | 351.3 mV | | met |
| full scale at every corner (function) | 315 to 385 mV | 351.3 mV | 348.3 to 356.9 mV | met |
| full scale over the four trim codes, (max - min) over mean (own row) | 2% at most | 0.42% | 0.42 to 0.94% | met |
| peak-height INL at out, ten amplitudes | 0.5% at most | 0.015% | 0.015 to 0.058% | met |
| the same in the drawn-core configuration | 0.5% at most | 0.015% | 0.015 to 0.058% | met |
| supply rejection, 10 kHz to 1 MHz | 40 dB at least | 49.6 dB | 46.9 to 51.2 dB | met |
| the same over mismatch | 40 dB at least | | 48.3 to 50.9 dB | met |
| supply rejection at 10 MHz (stretch) | 30 dB at least | 28.7 dB | 28.0 to 28.8 dB | missed, stretch |
| output noise, 1 kHz to 100 MHz, .noise estimate | 600 uV at most | 417 uV | tt alone | met |
| active power, logic as kit cells | 3.6 mW at most | 2.83 mW | 2.70 to 2.95 mW over the samples | met |
| power-down current at 70 C, logic as kit cells (stretch) | 1 uA at most | 0.228 uA | 0.199 to 0.349 uA | met |
| wake-up from en | 10 us at most | 3.6 us | 3.6 us | met |
| phase margin, pole-zero stage | 45 deg at least | 58.6 deg | 56.4 to 58.6 deg | met |
| phase margin, first-order stage | 45 deg at least | 70.2 deg | 66.7 to 73.0 deg | met |
| phase margin, Sallen-Key stage | 45 deg at least | 80.5 deg | 80.4 to 80.5 deg | met |
| phase margin, buffer into 20 pF | 45 deg at least | 68.3 deg | 63.3 to 70.5 deg | met |
| start-up: slow ramp over en rising | 0.95 to 1.05 | 1.00 | 1.00 | met |
| Sallen-Key switch on-resistance spread (own row) | 115 ohm at most | 79 ohm | 39 to 79 ohm | met |
| buffer slewing over the pulse's steepest rise (own row) | 2 at least | 3.87 | 3.50 to 4.51 | met |
| output baseline out - vbl (own row) | within 45 mV | -0.03 mV | -0.14 to 0.11 mV; -12.0 to 2.8 mV over the samples | met |
| out - vbl, mean and three sigma over 30 samples (own row) | within 25 mV | | -23.9 to 24.4 mV | met |
| input offset from diffusion stress in a drawn matched group (own row) | 0.5 mV at most | 0.000 mV | tt alone | met |
| model against transistors, peak height at ten amplitudes | 2% at most | 0.03% | 0.03 to 0.35% | met |
| first-order gain as the model fits it (own row) | 1.98 to 2.02 | 2.006 | 2.006 to 2.007 | met |
| buffer gain as the model fits it (own row) | 2.0592 to 2.1008 | 2.079 | 2.079 to 2.080 | met |
| Sallen-Key Q as the model fits it (own row) | 0.64 to 0.70 | 0.670 | 0.659 to 0.678 | met |
| sequencer testbench failures, unknown outputs after reset (RTL in Icarus) | 0, 0 | 0, 0 | | met |
| sequencer's routed layout: setup slack, hold slack, violations | 0 ns, 0 ns, 0 | 22.213 ns, 0.114 ns, 0 | | met |

The loop gain at 2 MHz, which the stability testbench prints beside each margin, is 80 (pole-zero) and 40
(first-order) at tt_25C_1v80, and 57.6 and 31.2 at ss_0C_1v70, their lowest corner. The output baseline's three-sigma
spread over 30 samples, 24.4 mV, nearly fills its 25 mV row. Every bench of the channel prints `core_caps`,
the count of wiring capacitors of the core in the netlist that it ran (0 for the schematic core), and the
project's rows `extracted_*` hold it above zero. `make corners` records every bench's figures at each
corner in `doc/corners.md`.

The model's rows come from the model bench in the same run. At each corner it fits the parameters of
`model/shaper.va` to the stage responses of the channel with the extracted core, probed in place in one ac
run, and takes the output swing from two operating points with sk forced past full scale. It then runs the
transistor channel and the model at the ten linearity amplitudes at trim code 10. The model is linear
inside its soft output limits. At ss_0C_1v70 its peaks fall short of the transistors' by a share that grows
with the height, to 0.35% at full scale. The project's rows on the fitted gains and Q catch a slip in a
ratio that the function rows let through, such as one unit missing from the buffer's R2 string (a planted
fault).

The sequencer's rows come from its own command benches in the same run. `logic` runs the self-checking
testbench `rtl/sequencer_tb.sv` (387,056 checks against a reference model of the sequence, including en
edges at every phase of the clock, pulses shorter than a period and the clock stopping at ready) and the
reset test `rtl/sequencer_reset_tb.sv` in Icarus. `flow` runs `flow/run.sh`, which takes `rtl/sequencer.sv`
through the stock OpenROAD flow on sky130hd at 20 MHz, then times the routed layout with OpenRCX's
parasitics at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate. The worst
setup slack is at the slow corner, and the worst hold slack is the clock-gating check at the fast corner.
The violations add the detailed router's DRC report and check_antennas.

The power testbench runs the sequencer as kit cells at transistor level, synthesised from the RTL by
`make rtl`, so power and power-down count the logic's current. The other transients run the logic under
d_cosim, which draws no supply current. The power-down row's runs at 70 C also give the active power at
each corner: 3.17 mW at tt, 2.57 mW at ss_0C_1v70 and 4.03 mW at ff_70C_1v90, where the beta multiplier's
currents rise (the specification bounds active power at tt alone). Noise is a .noise estimate, because
ngspice devices are silent in transient.

Rows that are not met, and the parts not built yet, are listed in `signoff/pending`. The full-scale pulse
at each trim code, from the pulse bench's run at tt_25C_1v80 in the same sign-off (`make pulse-plot` draws
it from a run of its own):

![full-scale pulse at tt_25C_1v80](doc/pulse_tt_25C_1v80.png)

## Layout

The core, from the pole-zero stage through the Sallen-Key stage, is drawn with klayout.db by one short
script a block under `layout/`, which mirrors `circuits/`: `opamp_fc.py`, `ota_fc.py`, `trim_switch.py`,
`pz_stage.py`, `lpf1.py` and `sallen_key.py` draw the blocks, `shaper_core.py` places and wires them, and
`draw.py` holds the drawing functions that they share (`make gds` writes `build/gds/shaper_core.gds`). The
core measures 382.4 um by 210.1 um, 0.080 mm2 (82,179 um2 before the repairs of the review). The three
amplifiers sit side by side, the MIM arrays above them in common-centroid arrays with dummy rings, and the
resistor strings below, with R11 and R12 and R21 and R22 interdigitated from equal units. Each column takes
its own height. Every matched group of the amplifiers gives both halves the same distances to the ends of
its diffusion, and `make gds` writes each finger's distances beside the GDS for the stress testbench. vss
tracks keep the hold lines away from vbl. `signoff run signoff/shaper_core.toml` signs the core off alone:
DRC in KLayout's and Magic's decks, LVS, and the INL row at out with the extracted core between the
schematic bias and buffer (signoff labels these "layout"). A planted layout fault (one Cf unit typed as a
dummy) must fail its LVS. The plot is made by `make plots`:

![drawn core](doc/layout_shaper_core.png)

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the chip machine, which carries
ngspice, Icarus Verilog, Yosys, KLayout with its Python module, Magic, Netgen, OpenROAD and the SKY130 PDK
under `$PDK_ROOT`). Both install the Python packages of `requirements.txt` and build what they need.

| command | what it does | run time |
|---|---|---|
| `make pulse` | the full-scale pulse through the whole channel with the extracted core at tt_25C_1v80, at each trim code, with its plot in `build/pulse_tt_25C_1v80.png` | about 5 minutes on one core |
| `make test` | the test command of CI: `signoff run` on every configuration in `signoff/`, then the measurement tests (pytest) | 16 minutes on 8 cores and 99 CPU minutes (user plus system), from `/usr/bin/time bash .ci/run` in a fresh clone with an empty HOME; the same run made the records of the Results and the datasheet |

The other targets:

| command | what it does |
|---|---|
| `make gds` | draws the core into `build/gds/shaper_core.gds`, with the finger table of its matched groups |
| `make rtl`, `make model` | the sequencer for Icarus and as kit cells, and the compiled Verilog-A model |
| `make logic` | the sequencer's testbench and reset test alone |
| `make flow` | the sequencer through the OpenROAD flow in `build/flow`, printing its worst slacks and violations |
| `make datasheet` | `doc/datasheet.md` and its curves, from the records that the last `make test` left in `build/signoff` |
| `make pulse-plot` | the README's pulse plot, `doc/pulse_tt_25C_1v80.png`, from a pulse run at tt_25C_1v80 |
| `make plots` | the pictures of the drawn core and of the routed sequencer |
| `make overload` | overload recovery at every corner, recorded in `doc/overload.md` |
| `make spectrum` | pulse-height spectra through the model, recorded in `doc/spectrum.md` and `doc/spectrum.png` |
| `make corners` | every testbench at each corner, recorded in `doc/corners.md` |

`make spectrum` runs the model bench at tt_25C_1v80 and, with the model card that it writes, pulse-height
spectra of a synthetic 511 keV source through the model at 100 kcps and 1 Mcps. The spectra take about
three minutes on one core after the model bench's own run. The committed `doc/corners.md` and
`doc/spectrum.md` were made before the repairs described in the design notes, and no longer match the
channel. The sign-off's records and the datasheet hold the current figures.

`signoff` is a tool that the project needs and does not contain: it is the sign-off command installed on
the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand
in `signoff/pending` a run ends SIGNOFF OPEN.

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared with the chip's logic |
| vbl | input | 0.9 V | baseline reference, from the bench |
| in | input | vbl + 3 to 300 mV, tau = 1 us | detector pulse through 50 ohm |
| out | output | vbl + 0 to 350 mV | drives 20 pF |
| en | input | CMOS, asynchronous | high: active, low: asleep |
| clk | input | 20 MHz CMOS | sequencer clock |
| trim[1:0] | input | CMOS, static | time-base code T, default 10 |
| ready | output | CMOS | high once the channel has settled |

## Contents

| path | contents |
|---|---|
| `circuits/` | one subcircuit a file: `bias`, `ota_fc`, `opamp_fc`, `pz_stage`, `lpf1`, `sallen_key`, `trim_switch`, `shaper_core`, `buffer_ab`, `shaper_analog`, `sequencer_io`, `shaper`, and `sequencer_gates` and `shaper_gates`, the channel with its sequencer as kit cells |
| `layout/` | one drawing script a block of the core, their shared drawing functions (`draw.py`), the core's assembly (`shaper_core.py`) and the script that plots a GDS |
| `flow/` | the sequencer's OpenROAD flow: its script, configuration, constraints and timing script |
| `model/shaper.va` | the channel's behavioural model for OpenVAF |
| `rtl/` | the sequencer (run under d_cosim with Icarus in the channel's transients, and as kit cells in the power testbench), its testbench and its reset test |
| `synth/` | synthesis of the sequencer to sky130_fd_sc_hd cells, and the writer of its transistor-level subcircuit (`make rtl`) |
| `benches/` | ngspice testbenches, the scripts of the command benches (`pulse`, `wakeup`, `power`, `model`, `stress`, `overload`, `logic`) and the generators of the corner, overload and spectrum records and of the datasheet |
| `shaper_measure/` | measurement of peaking, tail, code spread, linearity, wake-up and hold release, power, stress offsets, the peak heights of a pulse train and a photopeak from ngspice waveforms, the sequencer's state for the power testbench, the input-net check of the netlists, and the routed sequencer's figures from the flow's reports |
| `signoff/` | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | datasheet and its template, design review, design notes, the corner, overload and spectrum records, and the plots |
