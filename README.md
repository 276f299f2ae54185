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
 in --Rs--[ pole-zero ]-- pz --[ first-order x(-2) ]-- lp --[ Sallen-Key x1 ]-- sk --[ class-AB x2.1 ]-- out (20 pF)
          Rpz Cpz = 1 us       pole R12 C1                  f0, Q                     R2/R1 from unit resistors
          |<------------------------------ shaper_core ------------------------------>|
 vbl (0.9 V, from the bench) is the reference of every stage
 en --> bias (beta multiplier, start-up, enable) --> 10 uA to each amplifier
 en, clk (20 MHz) --> sequencer --> hold, ready
```

## Results

Figures from `signoff run signoff/shaper.toml` (the run in `make test`), on the schematic with junction
areas and estimated wire loads, at tt_25C_1v80 unless a corner is named. The worst corner is given where a
row holds at every corner.

RESULTS_TABLE

Power leaves the sequencer's logic out, because d_cosim draws no supply current. Noise is a .noise
estimate, because ngspice devices are silent in transient. Rows that are not met, and the parts not built
yet, are listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the chip machine, which carries
ngspice, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make pulse` | the full-scale pulse through the whole channel at tt_25C_1v80, at each trim code, with its plot in `doc/pulse_tt_25C_1v80.png` |
| `make test` | the test command of CI: `signoff run` on every configuration in `signoff/`, then the measurement tests (pytest) |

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
| `circuits/` | one subcircuit a file: `bias`, `ota_fc`, `opamp_fc`, `pz_stage`, `lpf1`, `sallen_key`, `shaper_core`, `buffer_ab`, `shaper_analog`, `sequencer_io`, `shaper` |
| `rtl/sequencer.sv` | the sequencer, run under d_cosim with Icarus in the channel's transients |
| `benches/` | ngspice testbenches and the scripts of the command benches (`pulse`, `wakeup`) |
| `shaper_measure/` | measurement of peaking, tail, linearity and wake-up from ngspice waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | design review and design notes |
