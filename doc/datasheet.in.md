# ennea-shaper datasheet

ennea-shaper is a one-channel semi-Gaussian pulse shaper on SKY130 at 1.8 V. It shapes the energy pulse of a
photomultiplier in an in-beam PET readout chip. A detector pulse of up to 300 mV with a 1 us decay gives a
pulse of up to 350 mV at out, which peaks about 100 ns after the input edge and is back within 1% of its
height 500 ns after the peak. Between spills the channel sleeps with en low and draws only leakage. On en
rising it wakes in a counted sequence and raises ready once it has settled.

## Block diagram

```
                trim[1:0]: every shaping resistor x (0.75 + T/6)               hold (every stage)
                       |                                                          |
 in --[ pole-zero ]-- pz --[ first-order x(-2) ]-- lp --[ Sallen-Key x1 ]-- sk --[ class-AB x2.08 ]-- out (20 pF)
      Rpz Cpz = 1 us       pole R12 C1                  f0, Q                     R2/R1 from unit resistors
      Rs in series with Cpz
      |<------------------------------ shaper_core ------------------------------>|
 vbl (0.9 V) is the reference of every stage
 en --> bias (beta multiplier, start-up, enable) --> 10 uA to each amplifier
 en, clk (20 MHz) --> sequencer --> hold, ready
```

The pole-zero stage cancels the detector's 1 us decay with a feedback zero (Rpz against Cpz). A third-order
Bessel low-pass follows as a first-order active stage with a gain of -2 and a unity-gain Sallen-Key stage.
The class-AB buffer restores the gain with a resistor ratio of 2.08 and drives a 20 pF line. The pole-zero
and first-order stages invert, so both followers see positive-going pulses. Every shaping time constant is
a res_high_po resistor against a MIM capacitor, and the two trim pins scale every shaping resistor together.
A resistor Rs in series with Cpz limits the current that the input edge drives into the first stage, and it
scales with the code too.
A beta-multiplier reference biases the four amplifiers, and a small sequencer releases the hold switches
after a counted delay and raises ready.

## Pins

| pin | direction | level | use | with en low |
|---|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | shared with the chip's logic | leakage only |
| vbl | input | 0.9 V | baseline reference of every stage | still the reference of the held nodes |
| in | input | vbl + 3 to 300 mV, tau = 1 us | detector pulse | ignored |
| out | output | vbl + 0 to 350 mV | drives 20 pF | tied to vbl |
| en | input | CMOS, asynchronous | high: active, low: asleep | |
| clk | input | 20 MHz CMOS | sequencer clock | gated off inside |
| trim[1:0] | input | CMOS, static | time-base code T, default 10 | |
| ready | output | CMOS | high once the channel has settled | low |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | 0 | 25 | 70 | C |
| baseline vbl | | 0.9 | | V |
| input pulse height above vbl | 3 | | 300 | mV |
| input decay time constant | | 1 | | us |
| input source impedance | | 50 | | ohm |
| input edge | | 2 | | ns |
| clk frequency | | 20 | | MHz |
| load at out | | 20 | | pF |

The testbenches drive vbl from 0.9 V through 10 ohm, in from a 50 ohm source and en, clk and trim through
50 ohm. en must be low while vdd ramps.

## Electrical characteristics

### Shaping

The peaking time runs from the input edge at half height to the output peak. The tail is the largest
|out - baseline| from 500 ns after the peak, over the peak height. Both are taken with a 300 mV input at the
best trim code, which the testbench chooses at each corner as a user would (see Trim).

{{rows
peaking | peaking time, 300 mV input, best code
tail | tail from 500 ns after the peak, best code
tail_untrimmed | tail at the default code 10
function function_tt | full scale at out, 300 mV input, best code
fullscale_code_spread | full scale over the four trim codes, (max - min) over mean
}}

### Linearity

The INL is the largest deviation of the peak height at out from its least-squares line over ten input
amplitudes evenly spaced from 3 to 300 mV, over the 350 mV full scale. The drawn-core configuration runs
the same testbench with the extracted core between the schematic bias and buffer.

{{rows
shaper:inl | peak-height INL at out
shaper_core:inl | peak-height INL at out, drawn-core configuration
buffer_slew_ratio | buffer slewing capacity over the steepest full-scale rise
}}

![INL residuals at tt_25C_1v80](datasheet_inl.png)

The residual of each amplitude at tt_25C_1v80, from the inl testbench's run in the channel's sign-off.

### Supply rejection and noise

Supply rejection is taken from vdd to out with the channel enabled and hold released. Noise is a .noise
estimate of the output noise integrated from 1 kHz to 100 MHz, because ngspice devices are silent in
transient. The sequencer is idle while the channel measures, since its clock is gated off once ready is set.

{{rows
psrr psrr_mismatch | supply rejection, lowest from 10 kHz to 1 MHz
psrr_10meg | supply rejection at 10 MHz
noise | output noise, 1 kHz to 100 MHz
}}

![supply rejection at tt_25C_1v80](datasheet_psrr.png)

![output noise density at tt_25C_1v80](datasheet_noise.png)

Supply rejection and output noise density at tt_25C_1v80, from the psrr and noise testbenches' runs in the
channel's sign-off.

### Power

Active power is vdd times the mean supply current in the settled active state with the 20 MHz clock
running, and the power-down current is the supply current with en low. The power testbench runs the
sequencer as kit cells at transistor level, synthesised from its RTL, so both count the logic's current.
Active power is judged at tt_25C_1v80 alone. The power-down row runs the same testbench at 70 C at every
corner, and the active power of those runs gives the figure at the other corners. At ff_70C_1v90 it
exceeds 3.6 mW, because the beta multiplier's currents rise there. The supply current at the operating
point, which the psrr testbench prints at every corner, is the channel's alone (no clock, no logic).

{{rows
power power_mismatch | active power
powerdown | power-down current at 70 C
}}

{{logged shaper power temp_70
power_mw | mW | active power
powerdown_ua | uA | power-down current
}}

{{logged shaper psrr
op_current_ma | mA | supply current at the operating point
op_iref_ua | uA | bias reference current
}}

### Baseline reference

vbl is the reference of every stage and carries the current of the buffer's gain resistors, which return to
it. The testbenches drive vbl from 0.9 V through 10 ohm. The channel draws almost nothing from vbl at rest
and returns current into it while a pulse is at out, so a shared vbl must be driven from an impedance that
keeps the product of that current and its own impedance well under the 2 mV baseline tolerance of a
neighbouring channel. Positive figures flow from vbl into the channel.

{{logged shaper inl
vbl_rest_ua | uA | current from vbl at rest, hold released
vbl_pulse_min_ua | uA | least current from vbl during a full-scale pulse
vbl_pulse_max_ua | uA | greatest current from vbl during a full-scale pulse
}}

### Stability and start-up

Each feedback amplifier's phase margin is taken in place with its real load, the buffer's with the 20 pF
line. The start-up row divides the reference current after a slow vdd ramp with en high by its value when en
rises on a settled supply.

{{rows
stability_pz | phase margin, pole-zero stage
stability_lpf | phase margin, first-order stage
stability_sk | phase margin, Sallen-Key stage
stability_buffer | phase margin, buffer into 20 pF
startup | reference current after a slow ramp, over its settled value
switch_ron_spread | Sallen-Key trim switch, on-resistance spread from 0.9 to 1.09 V
}}

The pole-zero and first-order amplifiers drive resistor networks, so their loop gain at 2 MHz sets how well
the chain's gain holds across the trim codes.

{{logged shaper stability
loop2meg_pz | | loop gain at 2 MHz, pole-zero stage
loop2meg_lpf | | loop gain at 2 MHz, first-order stage
loop2meg_sk | | loop gain at 2 MHz, Sallen-Key stage
}}

### Behavioural model

`model/shaper.va` describes the channel as continuous-time equations for OpenVAF. At each corner the model
testbench fits the model's parameters from the extracted channel's stage responses, then compares the
model's peak heights with the transistors'. The fitted gains and Q are held to the ratios that set them.
Long pulse-height spectra run on the model with `make spectrum`, which records them in
[spectrum.md](spectrum.md).

{{rows
model | peak-height difference, model against transistors
model_gain_lp | gain of the first-order stage, fitted
model_gain_buffer | gain of the buffer, fitted
model_q_sk | Q of the Sallen-Key stage, fitted
}}

### Sequencer

The sequencer's self-checking testbench and reset test run in Icarus. Its routed layout comes from the
stock OpenROAD flow on sky130hd at 20 MHz and is timed with OpenRCX parasitics at the slow (ss_100C_1v60)
and fast (ff_n40C_1v95) Liberty corners with a 5% derate.

{{rows
logic_bench | failed checks, self-checking testbench
logic_reset | outputs unknown after reset
flow_setup | worst setup slack, routed
flow_hold | worst hold slack, routed
flow_violations | routing, DRC and antenna violations
}}

### How the figures were established

Every figure above was recorded by signoff in the runs of this table. The corners are tt_25C_1v80,
ss_0C_1v70 (slow transistors, high resistors and capacitors) and ff_70C_1v90 (fast transistors, low resistors
and capacitors). Rows over mismatch take eight fixed-seed samples at tt_25C_1v80. Min and max span the
corners and samples that a row is judged at, with the place of each in parentheses, and typ is the figure at
tt_25C_1v80. A row judged at one place only gives its figure under typ, with the place if it is another.

{{runs}}

Each figure's view is taken from the configuration that made it and from what its testbench printed, not from
signoff's status. signoff calls every whole-channel row "on the schematic", because the bias and the buffer
are not drawn. Every testbench that holds the channel prints `core_caps`, the count of wiring capacitors of
the core in the netlist that it ran, which is zero for the schematic core. A testbench whose configuration
gives `shaper_core` a layout and which printed a count above zero ran the extracted core (capacitance only)
between the schematic bias and buffer. The switch testbench holds one trim switch alone, the model testbench
compares the Verilog-A model with the extracted channel, the logic testbench runs the RTL in Icarus, and the
flow testbench times the routed layout.

{{views}}

## Output baseline

With no pulse, out sits at vbl plus the offsets of the four amplifiers carried through the chain. A pulse
height must therefore be taken from the baseline of out measured just before the pulse, not from vbl. The
headroom of every stage allows an offset of 45 mV at ss_0C_1v70 with a full-scale pulse.

{{rows
baseline_offset baseline_offset_mismatch | out - vbl at the operating point
baseline_offset_3sigma | out - vbl, three standard deviations over 30 samples
stress_offset | largest input offset from diffusion stress in a drawn matched group
}}

The drawn layout sets a part of the offset that no netlist shows: a matched group whose halves sit at
different distances from the ends of their diffusion sees different stress. Every matched group of the
drawn amplifiers gives both halves the same distances, and the stress testbench simulates each drawn
finger with its own distances to show it.

## Overload

An input above full scale drives the stages into their rails, and the pole-zero cancellation then no longer
holds until they recover. No transistor sits on the input node or on the far plate of Cpz, which reach
2.9 V and 2.4 V with a 2.0 V input. The recovery at each corner is recorded by `make overload` in
[overload.md](overload.md): the time until out is back within 2 mV of its baseline after a 1.0 V and a
2.0 V input, and the error of a full-scale pulse that follows 5 us after the overload.

## Trim

The trim pins set T, which scales Rpz, Rs, R11, R12, R21 and R22 by m = 0.75 + T/6 and Rf by
1 + 0.96 (m - 1). The amplifiers' and the buffer's delays do not scale with the code, so with every time
constant scaled alike the full scale would rise with m (by 3.5% from code 00 to 11 at tt_25C_1v80 on the
schematic). Rf's shallower law takes that back, and the full scale at each code is within the
fullscale_code_spread row. R12/R11, which sets the first-order gain, does not move with the code.
The code that cancels the detector's decay best also centres the peaking time. The default T = 10 serves an
uncalibrated part, and its tail is the tail_untrimmed row.

| trim[1:0] | m | shaping resistors |
|---|---|---|
| 00 | 0.750 | -25% |
| 01 | 0.917 | -8.3% |
| 10 | 1.083 | +8.3% (default) |
| 11 | 1.250 | +25% |

On silicon the code is chosen once per part as follows:

1. With en low, set trim[1:0] to a code, raise en and wait for ready.
2. Apply a test pulse of near full scale with the detector's 1 us decay, and record out. Measure the tail
   (the largest |out - baseline| from 500 ns after the peak, over the peak height) and the peaking time.
   The residual of the decay cancellation after the pulse can stand in for the tail.
3. Repeat for each of the four codes.
4. Take the code with the smallest tail. Codes whose tails lie within 0.1 point of the smallest count as
   tied, and of those the code whose peaking time is nearest 100 ns is taken.

The pulse testbench applies the same rule at each corner. Its figures at each code follow, with the code
that it chose.

{{logged shaper pulse
peaking_ns_00 tail_pct_00 fullscale_mv_00 | ns, %, mV | code 00: peaking, tail, full scale
peaking_ns_01 tail_pct_01 fullscale_mv_01 | ns, %, mV | code 01: peaking, tail, full scale
peaking_ns_10 tail_pct_10 fullscale_mv_10 | ns, %, mV | code 10: peaking, tail, full scale
peaking_ns_11 tail_pct_11 fullscale_mv_11 | ns, %, mV | code 11: peaking, tail, full scale
code | code | best code
}}

![full-scale pulse at each code, tt_25C_1v80](datasheet_pulse.png)

The full-scale pulse at out at each code at tt_25C_1v80, with its tail below, from the pulse testbench's run
in the channel's sign-off.

## Sleep and wake

The sequencer synchronises en to clk in two flops, counts 60 clock cycles and releases hold, then counts 30
more and raises ready. Any fall of en asserts hold and clears ready at once, without a clock, and the next
rise of en starts the count again from zero. The clock is gated off inside the sequencer while en is low and
once ready is set, so no flop toggles while the channel measures. en must be low while vdd ramps.

| event | reference | delay at 20 MHz | notes |
|---|---|---|---|
| hold released | en rising | 3.05 to 3.10 us | 62 clock edges, counting the two of the synchroniser; one more period if en rises close to an edge |
| ready rises | hold released | 1.50 us | 30 clock cycles |
| hold asserted, ready falls | en falling | no clock | asynchronous |
| clock gated off | ready rising, or en low | | |

When hold releases, out makes a short excursion while the class-A output stages settle, and it is back at
its baseline before ready rises. The figures below give the excursion's extremes from the settled baseline
and the time from the release until out is last outside 2 mV of it. out is valid only while ready is high, and
whatever reads out must ignore it until then. The wake-up row runs from en rising
until the baseline of out is within 2 mV of its settled value and a test pulse's peak is within 1% of its
settled height. The wake-up testbench also puts a test pulse at ready's rising edge, and one 1 us earlier,
and fails if the pulse at ready is off by more than 1% or the baseline by more than 2 mV.

{{rows
wakeup | wake-up from en rising
}}

{{logged shaper wakeup
release_us | us | en rising to hold released
release_low_mv | mV | lowest out after the release, from the settled baseline
release_high_mv | mV | highest out after the release, from the settled baseline
release_settle_us | us | release until out is last outside 2 mV of its baseline
ready_us | us | en rising to ready rising
ready_peak_error_pct | % | peak error of the test pulse at ready's rising edge
early_peak_error_pct | % | peak error of the test pulse 1 us before ready
}}

![wake-up at tt_25C_1v80](datasheet_wakeup.png)

en, ready and out at tt_25C_1v80 with the test pulse at ready's rising edge, from the wake-up testbench's run
in the channel's sign-off. The dashed line marks the end of wake-up.

## Power-down

With en low the reference stops, every amplifier's gates go to their rails, and hold switches tie every
high-impedance node to vbl: the virtual grounds, the amplifier outputs, the Sallen-Key middle node, and the
buffer's input and output. out therefore stays at vbl while the channel sleeps, and vbl must stay driven.
The sequencer's flops stop, because en gates their clock at its root. The clock input still reaches the
clock gate's latch, whose clock pin takes most of the logic's 0.15 uA while asleep. That share comes from
one run of the power testbench outside the sign-off, at tt_25C_1v80 with a source in the logic's supply
alone. The power-down row gives the whole current at 70 C.

## Layout

The core, from the pole-zero stage through the Sallen-Key stage, is drawn by `layout/shaper_core.py` and
measures 382.4 um by 210.1 um (0.080 mm2, the bounding box that the drawn-core sign-off reports). The three
amplifiers sit side by side, with the MIM capacitors above them in common-centroid arrays and the resistor
strings below. The bias, the buffer and the channel's top level are schematic, with junction areas and
estimated wire loads.

![drawn core](layout_shaper_core.png)

The sequencer is routed on sky130hd by the stock OpenROAD flow.

![routed sequencer](layout_sequencer.png)

## Rows not met and open items

Every row that is not met in the records above, and every item of the pending list, is listed here.

{{open}}
