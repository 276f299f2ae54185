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
 in --Rs--[ pole-zero ]-- pz --[ first-order x(-2) ]-- lp --[ Sallen-Key x1 ]-- sk --[ class-AB x2.15 ]-- out (20 pF)
          Rpz Cpz = 1 us       pole R12 C1                  f0, Q                     R2/R1 from unit resistors
          |<------------------------------ shaper_core ------------------------------>|
 vbl (0.9 V, from the bench) is the reference of every stage
 en --> bias (beta multiplier, start-up, enable) --> 10 uA to each amplifier
 en, clk (20 MHz) --> sequencer --> hold, ready
```

## Results

Figures from `signoff run signoff/shaper.toml` (the run in `make test`), on the schematic with junction
areas and estimated wire loads. Each row is judged at tt_25C_1v80, ss_0C_1v70 and ff_70C_1v90 unless it
names tt alone, and mismatch rows take eight fixed-seed samples at tt.

| row | limit | tt_25C_1v80 | worst corner or sample | status |
|---|---|---|---|---|
| peaking time, 300 mV input, best code | 75 to 130 ns | 96.8 ns (code 01) | 108.0 ns, ss_0C_1v70 (code 00) | met |
| tail from 500 ns after the peak, best code | 1% at most | 0.53% | 0.54%, ss_0C_1v70 | met |
| tail at the default code 10 (stretch) | printed | 0.53% | 2.18%, ss_0C_1v70 | printed |
| full scale at tt (function_tt) | 332.5 to 367.5 mV | 350.4 mV | | met |
| full scale at every corner (function) | 315 to 385 mV | 350.4 mV | 326.0 mV ss_0C_1v70, 377.2 mV ff_70C_1v90 | met |
| peak-height INL at out, ten amplitudes | 0.5% at most | 0.32% | 0.32%, tt_25C_1v80 | met on the schematic; the extracted core is not built |
| supply rejection, 10 kHz to 1 MHz | 40 dB at least | 49.3 dB | 48.1 dB, mismatch sample at tt | met |
| supply rejection at 10 MHz (stretch) | 30 dB at least | 25.5 dB | 23.6 dB, ss_0C_1v70 | missed, stretch |
| output noise, 1 kHz to 100 MHz, .noise estimate | 600 uV at most | 406 uV | tt only | met |
| active power, logic left out | 3.6 mW at most | 2.42 mW | 2.50 mW, mismatch sample at tt | met |
| power-down current at 70 C, logic left out (stretch) | 1 uA at most | 0.080 uA | 0.091 uA, ss_0C_1v70 | met, open until the logic runs as cells |
| wake-up from en | 10 us at most | 3.6 us | 3.6 us | met |
| phase margin: pole-zero, first-order, Sallen-Key, buffer | 45 deg at least | 62.1, 64.2, 67.7, 62.4 deg | 61.7, 63.4 (ff_70C_1v90), 66.7, 62.2 deg (ss_0C_1v70) | met |
| start-up: slow ramp over en rising | 0.95 to 1.05 | 1.00 | 1.00 | met |
| Sallen-Key switch on-resistance spread (own row) | 115 ohm at most | 103 ohm | 103 ohm, tt_25C_1v80 | met |
| model against transistors | 2% at most | | | not built |
| logic bench, reset test, flow slack and violations | 0, 0, 0 ns, 0 | | | not built |

The loop gain at 2 MHz, which the stability testbench prints beside each margin, is 98 (pole-zero) and
44 (first-order) at tt and at least 74 and 36 at ss_0C_1v70. The channel draws 1.34 mA at tt at its
operating point. The testbenches whose rows name fewer corners (noise, power) run at all three corners
under `make corners`, which printed 367 and 464 uV of noise and 1.84 and 3.40 mW at ss_0C_1v70 and
ff_70C_1v90.

Power leaves the sequencer's logic out, because d_cosim draws no supply current. Noise is a .noise
estimate, because ngspice devices are silent in transient. Rows that are not met, and the parts not built
yet, are listed in `signoff/pending`. The full-scale pulse at each trim code (`make pulse`, schematic,
tt_25C_1v80):

![full-scale pulse at tt_25C_1v80](doc/pulse_tt_25C_1v80.png)

## Use

Two commands do all the set-up on a fresh machine of the project's kind (the chip machine, which carries
ngspice, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make pulse` | the full-scale pulse through the whole channel at tt_25C_1v80, at each trim code, with its plot in `doc/pulse_tt_25C_1v80.png` |
| `make test` | the test command of CI: `signoff run` on every configuration in `signoff/`, then the measurement tests (pytest) |

`make corners` runs every testbench at all three corners with `signoff sim`. It ends with an error,
because it also holds the tt-only row function_tt at ss_0C_1v70 and ff_70C_1v90, and because the stretch
row psrr_10meg misses.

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
