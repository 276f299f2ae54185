Design notes
============

Each failure met while designing the channel is kept here with its cause and its fix. Every figure is
from a schematic simulation in ngspice at the corner named. Channel figures come from the project's
testbenches under ``signoff sim`` (psrr, noise, stability, pulse, inl, wakeup), and figures of one block
come from that block's own test deck with an ideal 10 uA bias source, where the note says the block was
run alone.

Amplifiers
----------

Second loop crossing in ``opamp_fc``
   With cascode compensation alone, the inner loop through the driver, the compensation capacitor and the
   cascode source peaked between 450 and 650 MHz, and the loop gain crossed 0 dB a second time with a
   negative margin. A margin read at the first crossing showed 108 degrees and hid it. A 0.25 pF capacitor
   from the first-stage output to vss damps the inner loop, and the compensation capacitor was cut to
   0.8 pF. The stability testbench reads the phase at the first and the last crossing and keeps the worse.

Starved folding branches
   Channel-length modulation between the pfet bias diode (Vds 1.18 V) and the folding sources (0.37 V) left
   7 uA in each cascode branch. The diode was resized, which gives 95 uA sources and 23 uA branches.

Output stage on before the first stage
   Releasing hold at ss_0C_1v70, a 10 uA branch charging the pfet gates let the class-A load turn on first
   and drove the outputs to 1.69 V, and the chain took 526 ns to settle. That branch now carries 20 uA, and
   the chain settles in 437 ns.

Sink headroom at ff_70C_1v90
   The ``opamp_fc`` sinks had 0.224 V across them against a saturation voltage of 0.192 V. The nfet cascode
   bias diode was lengthened from 4 to 6 um, giving 0.316 V.

Follower phase margin
   With 0.5 pF of output capacitance the Sallen-Key follower reached only 56 degrees at 1.15 V. It now has
   0.8 pF to vss and at least 62 degrees.

First-order loop gain after the Sallen-Key rework
   With R21 halved to 9.2 kohm, the first-order stage's loop gain at 2 MHz fell to 28.1 at ss_0C_1v70,
   under the 30 that keeps the chain's gain from moving with the trim code. A smaller compensation
   capacitor alone (0.65 pF) raised it to 34 but cut the phase margin to about 50 degrees, because the
   output pole set the margin, and more tail current raised the crossover without moving that pole. The
   output stage is now 1.5 times stronger (30/0.5 driver, 120/1 load, 150 uA) with 0.62 pF, which gives
   at least 36.3 and 62 degrees at every corner, for 0.24 mW more at tt.

Class-A outputs at release
   When hold releases, each class-A load turns on as its pfet bias falls while the first-stage output is
   still low, so the output spikes towards vdd. With the larger load the spike reached out as a 5.7 mV
   baseline error at ss_0C_1v70, and wake-up grew from 3.6 to 4.6 us. The pfet bias is now sunk with
   30 uA instead of 20 uA, which leaves -0.25 mV. The spike itself remains: out dips to about 0.26 V at
   release, 1.5 us before ready rises.

Follower supply rejection
   The follower's pfet cascode gate was a diode on vdd, so both folding nodes carried about 93% of the
   supply ripple, and the input devices' overlap capacitance coupled it into the Sallen-Key input
   (54 nA/V at 1 MHz). That was the main path from vdd to out. The cascode gate is now fed by a 3.7 uA
   source into a 68 kohm res_high_po to vss, and the pfet cascodes sit in wells tied to their sources,
   which took vdd to sk from -50 to -60 dB at 1 MHz (ss_0C_1v70).

Follower folding current
   The first rebalance left 2.8 uA in each folding branch at ss_0C_1v70, because the pfet mirror came out
   6% low and the tail ran high. Phase margin fell to 49 degrees and rejection to 41 dB. The sources and
   tail were resized for about 20 uA at tt and 13 uA at ss.

Follower sinks near triode
   After the cascode bias current was cut, the sinks had 1 mV above saturation at ff_70C_1v90. A 9 um
   cascode bias diode gives about 0.12 V at every corner.

Sallen-Key impedance
   R21 and R22 were halved to 9.2 kohm and the capacitors doubled, which lowered the stage's share of the
   output noise from 229 to 169 uV. The wider follower pair then added input capacitance to C22 and lowered
   Q, and full scale fell 2.8% at tt. The C22 capacitor was cut to 1.57 pF, for 1.84 pF with the follower
   input.

Supply rejection of a larger input stage
   A first-order amplifier with four times the gate area in its pair (80/2), sources (160/2) and sinks
   (24/4) lost 7.4 dB of supply rejection at tt_25C_1v80 and 5.7 dB at ss_0C_1v70, down to 41.9 dB at
   both (``psrr``, schematic, with the first buffer). The pfet cascode gate was a diode from vdd, so both
   fold nodes carried 94% of the supply ripple at 1 MHz, and the gate-drain overlap of the inverting input
   device passed it into the virtual ground (about 63 nA/V with the 40 um pair). The bias lines' 3.2 uA/V
   of ripple reached the same node through the tail and the pair's gate-source capacitance. Both paths
   grow with the pair, and the first-order amplifier's share at out rose from 4.5 to 10.6 mV/V. The two
   amplifiers' shares are nearly equal and opposite at out, because the first-order stage inverts, so an
   amplifier enlarged alone no longer cancelled the other. The cascode gate is now a 3.5 uA source into a
   68 kohm res_high_po string to vss, with the cascodes in wells tied to their sources, which leaves 16%
   of the ripple on the fold nodes.

Pair length and phase margin
   A pair of four times the area at twice the length (80/2) cut the pole-zero phase margin from 67 to
   49 degrees at tt_25C_1v80 (schematic). The channel charge of a long pair delays its drain current near
   the 150 MHz crossover (Cgg/gm 0.74 ns against 0.18 ns). The pair is 320/0.5 (0.36 ns), and the
   compensation capacitor grows with the pair's transconductance to 0.99 pF, which holds the loop gain at
   2 MHz. The nfet cascodes are 24/0.35, which weakens the feed-forward through the compensation
   capacitor. Sinks of 18/3 put the mirror pole under the crossover and left 35 degrees at ss_0C_1v70, so
   the sinks stay 12/2 and carry 5% of the amplifier's offset variance. The gain margin fell from 8.8 to
   6.2 dB at worst (schematic).

Fold nodes emptied at release
   With the wider pair, a test pulse 0.45 us after hold release came out 5.7% low at ss_0C_1v70, and
   wake-up rose from 3.6 to 4.6 us (``wakeup``, schematic). The tail came on as soon as ib rose, while
   bias_p still held the folding sources off, so the pair emptied the fold nodes, and their recovery
   through the pair's channel capacitance kicked the virtual ground. A 140 kohm res_high_po now delays the
   tail gate by about 40 ns, and wake-up is 3.6 us at all three corners. A 60 uA bias_p sink in place of
   30 uA settled the pulse too, and kept 30.7 dB or more at 10 MHz against 28.8 dB with the delay
   (schematic), but it cost 0.14 mW and 2 degrees of the pole-zero margin, so the delay was kept.

Output buffer
-------------

Class-AB gate levels
   A pfet_01v8 needs 1.0 to 1.3 V of gate drive at microampere currents, and the usual floating class-AB
   pair put the pull-up gate below the pull-down gate at ss_0C_1v70. The pull-down gate is instead driven
   by a fixed current less a fifth of the pull-up current.

Compensation into the pfet cascode source
   That node follows vdd, and the capacitor carried supply ripple to the output (-29 dB at 1 MHz). The
   capacitor goes to the nfet cascode source, which gave -54 dB.

Oscillation near 100 MHz
   The buffer oscillated at about 100 MHz with 170 mV peak to peak, though its loop gain crossed 0 dB at
   10 MHz with about 100 degrees. The local loop through the compensation capacitor and the pull-up gate
   peaked near 90 MHz. An RC snubber (4 pF, 3 kohm) from the pull-up gate to vdd removed it.

Pull-up drain conductance
   A 0.18 um pull-up passed vdd to out at -46 dB at 1 MHz (ff_70C_1v90). At 0.5 um it is -74 dB.

Tail headroom at ss_0C_1v70
   A single 32/2 tail lost 25% of its current for lack of headroom. It became eight 8/1 units, and with
   the 2 um bias units it is now 32/2 in eight fingers, with 0.28 V across it at ss_0C_1v70, which is
   tight.

Cascode gate bias
   The nfet cascode gates were first biased from a pfet source, which coupled vdd into them. Fed from ib
   through a 30 kohm resistor with a series switch gated by pd_b (which sits at vdd when released), they
   still carried supply ripple, -26 dB from vdd to out at 1 MHz at ss_0C_1v70. Without the switch they
   carried the bias current's noise and the resistor's own noise, which reached out through the
   compensation capacitor (about 300 uV rms at tt_25C_1v80, with the channel at 620 uV). The cascode gates
   now sit on vbl, and the channel noise is 427 uV.

Noise common to both folded branches
   Noise from the pfet sources and the tail should cancel between the branches, but above a few MHz the
   mirror's share reaches s2 and divides between the cascode and the compensation capacitor, while the
   other share goes straight to the pull-up gate. Longer bias devices (2 um) and a wider cascode (40/0.5)
   reduced it.

Filters on the bias lines
   Capacitors on ib and on the pfet bias line, discharged by pd, left out unsettled 0.5 us after release,
   and an RC on the pfet line alone let the pull-down come up first and drove out to 0 V. The filters were
   left out, and the bias lines release faster instead.

Compensation capacitor and slewing
   An 8 pF compensation capacitor lowered the channel noise to 374 uV, but s2 then slews at 20 uA over
   8 pF, and a 300 mV input reached out at 290 mV. The capacitor stays at 4 pF.

Buffer slewing set the linearity
   With 60 uA pfet sources the s2 branch carried 20 uA, so the 4 pF capacitor slewed at 5 V/us while a
   full-scale pulse rises at out at 6.5 V/us. The peak heights at sk were linear within 0.01% of their own
   full scale, and all of the 0.30% INL at tt_25C_1v80 came from the buffer. The pfet sources now carry
   120 uA and the nfet mirror 80 uA, so the branch slews at 19.4 V/us at tt_25C_1v80 and 13.8 V/us at
   ss_0C_1v70, 3.0 and 2.7 times the pulse's steepest rise there. The INL fell to 0.15% at tt_25C_1v80.
   The ``inl`` bench prints the ratio, held to 2 by the project's row ``buffer_slew_ratio``.

Full scale from the first cut
   With the first-cut buffer gain of 1.90 the channel gave 319.7 mV at tt for a 300 mV input, short of the
   332.5 mV bound. The gain was set to 2.10 (R2 of 22 units against R1 of 20). After the Sallen-Key rework
   the full scale was 319 mV at ss_0C_1v70, 4 mV above the 315 mV bound, so the gain is now 2.15 (23
   units), which gives 351 mV at tt, 325 mV at ss_0C_1v70 and 379 mV at ff_70C_1v90.

Bias
----

Start-up kick too short
   A 10 ns kick left the reference near zero current at ss_0C_1v70, and the gates on the pfet line then
   took 2 us to charge. The sense node is now slower, so the kick lasts a few hundred ns and the reference
   is within 5% in 0.48 us.

Rearming after a collapse
   The start-up senses the reference only through a node that leakage rearms. A collapse with en high
   would be rearmed in about 10 us at ff_70C_1v90 but in hundreds of microseconds at 25 C, so toggling en
   is the recovery. This was not simulated to the end at tt or ss.

Time base and supply rejection
------------------------------

Peaking at ss_0C_1v70
   The first cut peaked at 125.4 ns at ss_0C_1v70 (best code 00) against the 130 ns limit, because the
   amplifiers are slower there. The pole time constants (Rf Cf, R12 C1 and the Sallen-Key pair) were
   shortened by 8%, keeping Rpz Cpz at 1 us.

Trim switch wells
   The trim switches' pfets sat in wells on vdd, and their junctions put supply ripple into the resistor
   strings (-44 dB from vdd to sk at 1 MHz at ss_0C_1v70). Each pfet now has its own well tied to its outer
   terminal. The well's capacitance to the substrate is not part of the transistor model and is not
   simulated.

Trim switch on-resistance
   The first trim switches were standard-threshold transmission gates. Swept alone at ss_0C_1v70 with
   1 uA through them, a 10/20 um gate measured 0.7 to 2.4 kohm and a 4/8 um gate 1.8 to 7 kohm between
   0.85 and 1.15 V, comparable to the R/6 segments that they short and strongly signal dependent. The
   switches are now low-threshold pairs (``trim_switch``), and INL at ss_0C_1v70 fell from 0.25% to 0.16%
   at that stage (``inl`` bench, schematic). The ``inl`` testbench also sweeps a spare Sallen-Key switch
   over 0.9 to 1.09 V, and a row of the project's own configuration holds its on-resistance spread to
   115 ohm.

Trim switches on the amplifier outputs
   With the 20/40 um low-threshold switches at the output end of the pole-zero and first-order strings,
   the phase margins at ss_0C_1v70 fell from 59 and 61 degrees to 47 and 48 degrees. The segments and
   their switches moved to the virtual-ground end, where the swing is a few mV, and the margins are back at
   61 and 66 degrees. In the Sallen-Key strings 20 um switches on the middle node cost 7 dB of rejection at
   ss_0C_1v70, and 10 um switches spread by 143 ohm over the swing at tt_25C_1v80, where the spread is
   largest. Those strings took 14 um switches (102 ohm) until the crossed corners (see below).

Trim lines
   A high trim line is vdd through an inverter, and its ripple reached the strings through the switch
   gates, about 3 dB of rejection at 1 MHz. Each line has a 300 kohm, 1 pF low-pass to vss.

Sequencer and co-simulation
---------------------------

Unknown flops at time zero
   With en low from time zero Icarus sees no falling edge, so every flop stayed unknown and the first wake
   did nothing. The flops reset from a copy of en made by ``always_comb``, which Icarus runs once at time
   zero.

Released hold at the operating point
   d_cosim starts its outputs at 0, so hold reads released during the operating point and for the first
   nanosecond. This cannot be changed from the netlist. Testbenches that need a held operating point drive
   hold from a source, and the transient benches hold from 1 ns on.

Missing logic module
   Without the compiled module ngspice exits 0, printing only "Unable to open input file" and a warning
   about mismatched input counts, with hold released. The transient scripts fail on those messages.

Logic current in the power testbench
   d_cosim draws no supply current, so the power testbench runs the sequencer as kit cells at transistor
   level. ``make rtl`` synthesises ``rtl/sequencer.sv`` with Yosys to 37 sky130_fd_sc_hd cells (ten
   dfrtp_1, one dfstp_1, the dlxtn_1 of the clock gate and 25 gates) and writes them as the subcircuit
   ``sequencer_cells`` in ``build/rtl/sequencer_cells.spice``, each cell wired in the pin order of the
   kit's SPICE. ``shaper_gates`` is the channel with that logic in place of ``sequencer_io``, with the
   same output drivers and wire loads. The testbench fails unless ready and hold are in their state in
   both windows. A whole wake-up on the extracted core at tt_25C_1v80 released hold at 3.20 us and raised
   ready at 4.70 us.

Clock at the gate latch while asleep
   A copy of the power testbench on the extracted core, with a 0 V source in series with the logic's
   supply, shows that the logic draws 0.145 uA asleep at tt_25C_1v80 and 0.169 uA at 70 C, with the
   clock running. A deck of the logic alone draws 0.5 nA with the clock stopped. The clock still drives
   the gate latch and the AND of the clock gate while en is low, and their inner nodes switch about 4 fF
   on each cycle. Power-down is 0.218 uA at tt_25C_1v80 and 0.251 uA at 70 C, against 0.073 and 0.081 uA
   with d_cosim. Awake, the logic draws 4.4 uA while counting and 0.142 uA once ready has closed the gate.

Run time of the power testbench
   The logic's 480 transistors nearly double the channel's, and their edges shorten the time step. A run
   through the whole wake-up took 8.4 minutes of CPU at tt_25C_1v80 (10.5 to 14 minutes on a loaded
   machine), against 2.3 minutes with d_cosim, and the twelve runs (typical, eight samples, three corners
   at 70 C) set the sign-off's critical path. The testbench (``benches/power.py``) now starts where the
   wake-up ends. A 100 ns run of the logic alone at transistor level loads each flip-flop with the level
   that the RTL holds past ready (``benches/sequencer_state_tb.sv`` records it in Icarus), the analog part
   starts at its operating point with hold released, and both sets of node voltages seed the whole
   channel's operating point. The whole channel is then averaged over two clock periods awake and from
   1.5 to 2.5 us after en falls, the window of the old testbench, with the clock stopped between the two
   windows. A run takes 45 to 55 s of CPU. Active power is unchanged to the digit at tt_25C_1v80 and over
   the eight samples (2.4928 to 2.7062 mW, extracted core), and power-down moves by -0.9% to +1.1%. All
   decks use the KLU solver, which gave the same figures and time points a quarter faster. reltol 1e-3 was
   refused, because it moved power-down by -4.8%.

Power-down window not settled
   The analog part's share of the power-down figure is a discharge after en falls, not a standing
   current. Alone at tt_25C_1v80 it draws 129 nA from 1 to 1.5 us after the fall, 72 nA in the row's
   window (1.5 to 2.5 us), 41 nA from 3 to 4 us and 25 nA from 5 to 6 us. The 0.073 uA once quoted with
   d_cosim is this same discharge, so the row reads a current shortly after en falls, above the settled
   one.

Undriven nodes of the logic
   Inner cell nodes that no transistor drives keep the charge that they were left with, because their
   leakage is below the operating point's current tolerance, and that charge sets part of the logic's
   current after en falls. The logic alone at tt_25C_1v80 draws 0.1451 uA in the window after a whole
   count and 0.1433 uA after loading, the 1.8 nA that separates the old and the new figures. One of the
   eight samples moved by 1.8% between two runs that differed only in the load run's time step and solver.

The logic's count needs reltol 1e-4
   The logic alone at reltol 1e-3 released hold at 3.05 us and raised ready at 4.55 us, three cycles
   early, and with gear integration at the same tolerance it released hold at 3.60 us and had not raised
   ready by 4.8 us. At reltol 1e-4 it follows the RTL (3.20 and 4.70 us).

Drawn core
----------

Figures in this section come from the extracted core (Magic, capacitance only) where they say so, and
otherwise from the schematic. Block figures come from an open-loop ac deck of the block alone at
tt_25C_1v80 with 10 uA into ib.

Finger width moved the bias currents
   The kit's models bin by finger width, so a drawn finger is not the schematic's single wide device. A
   first cut of ``opamp_fc`` with 2 um mirror fingers drew 362 uA against 395 uA and cut the fold sinks
   from 25 to 17.8 uA. The mirrors now use fingers of 4 to 7 um and the pfet sources and load 10 um, and
   the extracted block draws 385 uA. ``ota_fc`` draws 190 uA extracted against 199 uA, for the same
   reason, and its wiring costs 9% of its unity-gain frequency (120 against 132 MHz).

Narrow resistor units took another model
   Magic names a 0.35 um res_high_po body ``res_high_po_0p35``, whose fixed-width model reads 13% above
   the generic one, so the Rpz units as drawn would have come out 13% high after extraction. The units are
   0.36 um wide, where both netlists use the generic model.

Sallen-Key capacitor units
   Nine and four units of 0.39 pF miss C22 by 1.4%, because the ratio of C21 to C22 is not 9:4. The array
   holds 20 and 9 units of 0.175 pF, which keeps both within 0.1%, with C21 centred exactly.

Wiring across the capacitor arrays
   The arrays' own wiring adds 89 fF across Cpz and Cf (4.5%), 41 fF across C1, 163 fF across C21 and
   104 fF from C22's top plate to vss (6.6%). Cpz and Cf grow together and keep the gain. The peaking
   time at ss_0C_1v70 rose from 108 ns on the schematic to 115 ns on the extracted core (``pulse``), inside
   the 130 ns limit, and the tail fell to 0.26%, so the arrays were left as drawn. Since Cpz's top plate
   moved to its own net (Rs in series with Cpz), extraction gives 92.7 fF across Cpz and 100.4 fF across
   Cf.

Schematic without wire loads
   The drawn blocks' schematics lost their estimated wire loads, and on the schematic alone the full scale
   at ff_70C_1v90 is now 390.4 mV, over the 385 mV bound (``signoff sim --schematic``). The extracted core
   gives 374.3 mV there and 351.8 mV at tt_25C_1v80. The cause of the 3% between the views was not
   separated. The sign-off runs on the extracted core, and the schematic's figure is printed in the README
   beside it.

Loop probes in a drawn block
   The ideal probe sources could not stay in a drawn stage. Each stage's loop now runs through a 1 um by
   2 um metal resistor, and each stage brings its drive node out as a port, so that the stability bench
   finds pz_drive, lp_drive and sk_drive under one name in the schematic and in the flat extracted core.
   Probe paths inside the extracted core are not renamed to the schematic's hierarchy, and a name such as
   ``xdut.xcore.xpz.drive`` silently made a new floating node.

Capacitor rules against met2
   The kit's KLayout deck checks its capm rules capm.2b, capm.3 and capm.11 against met2 rather than met3,
   so it is met2 near a MIM unit that it flags. In ``ota_fc`` every met2 wire keeps 0.6 um from capm.

Simulation time of the extracted core
   The extracted core holds 451 MOS devices (every finger and about 100 shorted dummies) against about
   100 in the schematic, and a 1.6 us transient took 104 s against 26 s at tt_25C_1v80 with the same 8008
   time points. The linearity run now uses a 0.5 ns step in place of 0.2 ns. On the extracted core at
   tt_25C_1v80 the ten peak heights moved by 0.01 mV at most and the INL from 0.1305% to 0.1303%.

Diffusion stress in the matched groups
   The ABBA pairs had their dummies on separate diffusion, so one half of each pair held both
   diffusion-end fingers. With the kit's BSIM4 stress parameters this gave -4.36 mV at the opamp_fc input
   pair, -4.45 mV from its folding sources, -1.05 mV from its mirror sinks, -2.14 mV at the ota_fc input
   pair and -0.31 mV from the ota_fc mirror sinks (``stress`` testbench on the earlier layout's finger
   table at tt_25C_1v80, each figure the A half's gate against the B half's). The extracted netlist carries
   no sa or sb, so no other testbench showed it. Every matched group is now drawn so that each diffusion is
   its own mirror image with A and B exchanged (ABBABAAB for four units a half, AB|BA with a diffusion
   break for two). Both halves then hold the same distances to the diffusion ends, the row function
   refuses a matched group that does not, and the stress testbench gives 0 mV for every group at all three
   corners.

Hold beside vbl
   hold ran beside vbl on the strings' channel tracks and on the bus across the core, 42.3 fF against
   0.52 fF for hold_b, so every hold edge put about 76 fC on the reference of every stage. vbl now takes
   the lowest channel track and the top bus track, and vss tracks run on both sides of the hold lines.
   Extraction gives 5.2 fF from hold to vbl and 0.47 fF from hold_b, most of it from the hold switches'
   drops inside the string cells. The first shield left hold_b 3 um from the pz track, which coupled
   5.97 fF into pz, and the second vss track took that to 0.06 fF.

Vias of one net merged in a string channel
   The first redraw of the pole-zero strings failed KLayout's via.1a_b (a via1 0.30 um long) and then
   m1.2 (a 0.10 um met1 notch), where two drops of one net landed on their channel track 0.15 and 0.43 um
   apart and their vias merged or left a notch. The channel's check compared only drops of different nets,
   and it now refuses two drops of one net less than 0.32 um apart or with a gap under 0.14 um.

Supply short through a dummy island
   The first drawing of the enlarged opamp_fc joined the folding sources' gate strap to the casc_n
   source's strap with a met1 line under the sources' right dummy island, whose tie runs on met1 from its
   pad to the row's body tap, so bias_p was shorted to vdd. LVS showed vdd with five extra pfet gates and
   bias_p unmatched. The two straps are now joined on met2 over the dummy.

Unrelated met3 near a MIM capacitor
   The first placement put the amplifier's output via stack 1.2 um from the damping capacitor's capm and
   its vss tie 0.95 um from it, with the two bottom plates 1.0 um apart. Magic's capm.11 needs 1.34 um from
   capm to unrelated met3, and KLayout's capm.2b and capm.2b_a need 1.2 um from a bottom plate to met3.
   The capacitors now sit 1.7 um from the stack and the two plates 1.4 um apart.

Cascode finger width
   At the same bias a 4 um nfet_01v8 finger at 0.35 um carries 11% less current than the single 24 um
   device, because the kit bins by finger width, and an 8 um finger 1% less. The nfet cascodes are three
   fingers of 8 um. The enlarged opamp_fc alone (10 uA into ib) draws 388 uA extracted against 394 uA on
   the schematic.

Tail delay drawn in units
   LVS merges the tail gate's 430 um of res_high_po drawn as 23 straight units, but each unit brings its
   own contact heads, so the string reads 148 k against 140 k. The schematic now lists the 23 units.

Margins of the enlarged amplifier after extraction
   The pole-zero margins are 58.6, 57.6 and 56.4 degrees at tt_25C_1v80, ss_0C_1v70 and ff_70C_1v90 on the
   extracted core, against 64.3, 65.6 and 61.7 on the schematic, and the first-order loop gain at 2 MHz is
   31.2 at ss_0C_1v70 against the 30 that the chain's gain needs. The 32 pair fingers add 25 fF to the
   virtual ground, and Magic counts the 0.99 pF compensation capacitor's plates twice (41 fF).

Column heights
   The core's columns now take their own heights, and its box went from 379.6 by 218.9 um (83,096 um2) to
   382.4 by 210.1 um (80,344 um2). The box less the union of the nine blocks' boxes fell from 49.7% to
   44.7%. The pole-zero column (77 um of strings, the amplifier and a 53 um capacitor array) still sets the
   height, and the enlarged amplifier (102 by 55.2 um against 99.2 by 43.3 um) took back most of what the
   uneven columns saved. The damping capacitor sits at the foot of the stage1 riser beside the driver,
   about 6 um from the cascodes.

MIM plates counted twice by the extraction
   Magic's sky130A extraction adds a capacitor between the two plates of every cap_mim_m3_1, 0.084 fF per
   um2 of capm (the metal4 over metal3 overlap, which its capm plane does not shield), on top of the
   device, whose model already holds the whole capacitance: 4.1% of every MIM at tt and 4.7% at ff. The
   core's ten MIM net pairs carry 514 fF of it. A copy of the extracted netlist with exactly that much
   taken out of each pair's capacitor moved the pulse testbench's figures at tt_25C_1v80 as follows:
   peaking at the best code from 103.8 to 100.7 ns, full scale from 356.6 to 355.6 mV, the tail from
   0.22 to 0.47%, and the full scale's spread over the codes from 0.60 to 0.54% (the extracted core with
   the first buffer). No row changes its verdict. The sign-off keeps Magic's netlist as it is, so the
   extracted figures carry this small excess, and every row keeps margin on both the schematic and the
   extracted view.

Crossed corners
---------------

The startup, stability, switch, psrr, inl and noise benches ran once, outside CI, at eight corners beside
the locked three: ss at 70 C and 1.7 V, ss at 0 C and 1.9 V, ff at 70 C and 1.7 V, ff at 0 C and 1.9 V, ss
transistors with low resistors and capacitors at 0 C and 1.7 V, ff transistors with high passives at
70 C and 1.9 V, sf at 0 C and 1.7 V, and fs at 70 C and 1.9 V. On the first cut's schematic (the stages
still unsplit and with their estimated wire loads) every binding row held there but the switch spread
below. After its fix the same run on the extracted core held every binding row: INL 0.145% at most
(ff at 0 C and 1.9 V), supply rejection 48.2 dB at least, noise 456 uV at most, phase margins 53.0 deg
at least (pole-zero stage, ss with low passives), switch spread 101 ohm and buffer slewing ratio 2.95 at
sf_0C_1v70. The stretch row psrr_10meg missed there as it does at the locked corners (25.4 dB at worst).

Switch spread at sf
   The Sallen-Key trim switch's on-resistance spread over its node's swing reached 135 ohm at sf_0C_1v70
   and 114 ohm at ss_0C_1v90, against the project's 115 ohm row. The INL stayed at 0.17% at most there.
   The nfet carries the bottom of the swing and fades towards 1.09 V, where the pfet must take over. In
   the kit's sf parameters the low-threshold nfet is the fast device (threshold 27 mV lower, mobility 5%
   higher) and the low-threshold pfet the slow one (threshold 149 mV higher in magnitude, mobility 10%
   lower), so the spread is largest there. A wider nfet made it worse, and the pfet alone had to grow to
   32 um (107 ohm). The switches now pair a 10 um nfet with the 28 um pfet, which spreads by 101 ohm at
   sf_0C_1v70, the worst of the eleven corners, and by 79 ohm at tt_25C_1v80. On the schematic the INL
   fell from 0.065% to 0.059% at ss_0C_1v70 and from 0.155% to 0.144% at tt_25C_1v80. The supply
   rejection held 47.6 dB at ss_0C_1v70 and fell from 50.0 to 49.4 dB at tt_25C_1v80.

Behavioural model
-----------------

Figures in this section come from the model bench (``signoff sim signoff/shaper.toml model``) on the
extracted core between the schematic bias and buffer, at the corner named.

Sallen-Key stage as an ideal pair
   Fitted as a bare second-order pair, the Sallen-Key stage left 2.6% of weighted error at tt_25C_1v80,
   and the whole chain missed its ac response by 4.8% of its peak. Its follower is a transconductor into
   the sk node, and C21 feeds the middle node's signal into that node around it, which puts a notch near
   19 MHz. The stage's form now holds the follower's load time constant and that feedthrough, and fits to
   0.18%. Its f0 reads 6.23 MHz against 5.4 MHz from the bare pair, near the passives' own value.

Buffer peaking
   The buffer's gain rises by 1.2% near 3.3 MHz before it falls, which no single pole shows. It is fitted as
   a pole pair with a lead (11.5 MHz, Q of 0.72, 6.4 ns at tt_25C_1v80).

First-order gain read high
   With one pole, the first-order stage read a gain of 2.038, because the fit spent the gain on the
   amplifier's own delay. The stage now carries its amplifier's pole (1.7 ns), and the gain reads 2.002.

Fit band
   Weighted alike from 10 kHz to 30 MHz, the stages did not fit their forms, because the notch and the
   amplifiers' poles above 10 MHz dominate the relative error there. Each fit is now weighted by the whole
   chain's magnitude over its largest, so a frequency counts as much as it reaches the output.

Output swing from a forced sweep
   A dc sweep of the buffer with sk forced by a source needed gmin stepping at every point and ran for
   minutes. The swing now comes from two operating points, with sk forced to 1.5 V and to 0.3 V.

Model not loaded
   The command benches wrote their own ``.spiceinit``, which ngspice read in place of signoff's, so the
   compiled model was never loaded and its card was refused as an unknown model. The scripts now copy
   signoff's init, which carries the ``osdi`` line, into each run's folder.

Remaining error
   The model is linear inside its soft output limits, and the transistor channel's gain falls by about 1%
   from the smallest pulse to full scale. This is most of the model's peak error, 0.88% at tt_25C_1v80 and
   0.91% at ff_70C_1v90 (0.38% at ss_0C_1v70), inside the 2% limit. A compression term was not added.

Testbenches and measurement
---------------------------

Parameter defaults in a shared include
   The first ``psrr`` deck set its supply ac amplitude before including the shared fixture, whose own
   default came later and won, so the run read no ripple at all. The fixture now defines no parameters,
   and every deck sets all of them.

Reference current read at one point
   A point value of the reference branch current carries the integrator's ripple, which read 12% high in
   the start-up bench. The bench averages over 4 us.

Tail read from samples
   Taking the tail only from samples read 3 to 6% low on a 2 ns grid. The tail is interpolated at the start
   of its window.

Wake-up judged on the settled pulse's tail
   The wake-up bench first judged the baseline up to the end of the record, which includes the tail of the
   settled reference pulse. At the default code that tail is 2.6% at ss_0C_1v70, and the run failed. The
   baseline is now judged up to the settled pulse.

Charge lost by a current source in the spectra
   The spectra first drove the detector's RC with a PWL current source, and the pulses came out 0.2 to
   0.4% short, because the source stops setting its next corner once it lands slightly off one. A PWL
   voltage now drives a transconductance with 10 ps edges, and every run's input steps match the charge
   put in within 0.003% (``make spectrum``).

Time step of the spectra
   With ngspice's default trtol the model's peak heights in a pulse train were 0.3 mV off, and a tighter
   reltol changed nothing. At trtol = 0.03 they agree within 0.024 mV with a run ten times tighter.

Time column of a long record
   At the default nine digits the time column of a 300 us record stopped increasing near 40 us, and the
   reader refused it. The spectrum decks set numdgt = 15.

Misspelled model parameter
   ngspice only warns of a card parameter that the model lacks and runs on with its default. The model
   bench and the spectra fail on that warning.

Datasheet left behind the benches
   The datasheet and the README's results kept the figures of a sign-off run made before the buffer
   redesign, such as 86 degrees of buffer phase margin at tt_25C_1v80, where the extracted core's sign-off
   now gives 68. The generator had failed on the newer records and was not run again. The wake-up bench had
   added hold to its saved waves, the inl bench's vbl current is an ngspice min and max measure, printed
   with its time ("at="), and the stress bench had no view. The readers now take all three, and both
   documents were generated again from CI's sign-off records.

Repairs after the review of the built channel
---------------------------------------------

Figures in this section come from the schematic (``signoff sim ... --schematic``) at the corner named,
unless a note names the extracted core. The full scale at each code comes from a transient of the channel
with hold released by a source (a 300 mV input, 1.2 us), which gives the pulse testbench's figures to
0.1 mV in a fifth of its time.

Full scale tied to the trim code
   With Rs fixed at 3.3 k, Rs Cpz over Rf Cf moved with the code, and the full scale moved 9.4% over the
   codes (347.5 to 381.8 mV at tt_25C_1v80). Rs became a string of equal units that the code scales like
   the other strings, and the full scale then still moved 5.8% (364.6 to 386.3 mV). Three causes remained.
   The R11 and R12 switches were equal, so a closed switch took a larger share of R11 and the first-order
   gain fell by 1.6% at code 00. The Sallen-Key switches (about 210 ohm) lengthened that stage's time
   constants by 6% at code 00 and not at 11. The amplifiers' and the buffer's delays do not scale with the
   code, so the peak rises with the time base by about 3.5% even with ideal switches. The R11 switches are
   now twice as wide as the R12 switches, each switched Sallen-Key segment carries one switch's typical
   on-resistance more, and Rf's segments are short of r/6 and r/3, so the pole-zero stage's share of the
   gain grows less with the code and cancels the rest. They were 11% short with the first buffer and are
   4% short with the present buffer and amplifiers, whose own delays are shorter. The full scale then
   moves by about 0.6% over the codes at each corner (schematic).

Trim line ripple at the virtual grounds
   Rs switches four times as wide as Rf's (to hold the Rs to Rf ratio exactly) took the supply rejection
   from 49.4 to 26.9 dB at tt_25C_1v80. A high trim line is the supply through its inverter and a 530 kHz
   filter, and the switch gates at the virtual grounds couple that ripple into the stages. The trim
   inverters now run from vdd through 300 kohm and 10 pF (53 kHz), which takes the ripple at 1 MHz down by
   a further 25 dB, and the Rs switches are as small as Rf's. The full scale moves by only about 0.2% for
   10% of Rs, so the larger switches bought little.

Rejection that leaned on the trim lines
   With the trim inverters filtered, the channel's rejection fell from 49.4 to 45.2 dB at tt_25C_1v80 and
   from 47.6 to 42.6 dB at ss_0C_1v70, though a path had been removed. The ripple that the trim lines put
   into the core had partly cancelled the buffer's own path from vdd to out, which is -45 dB at 1 MHz at
   tt_25C_1v80 in place with the channel's own bias (vdd to sk is -67 dB there). Doubling the R11 switches
   without the filter took the rejection to 38.9 dB, as the same cancellation was upset. The buffer was
   then redesigned for its response in the band (see below), which also took its own path down, and the
   channel's rejection on the extracted core is 49.7 dB at tt_25C_1v80, 47.9 dB at ss_0C_1v70 and
   50.7 dB at ff_70C_1v90, with 30.6 dB or more at 10 MHz (``psrr``).

Offset of the extracted channel
   The first sign-off run with the enlarged opamp_fc failed the project's row baseline_offset_3sigma:
   25.8 mV against 25 mV over the 30 fixed-seed samples on the extracted core (``psrr``), against 19.0 mV
   on the schematic. One sample lay at 22.8 mV. Over four seeds the extracted core's sigma was 8.1, 5.5,
   5.1 and 6.4 mV (6.4 pooled) and the schematic's 4.7, 5.7, 5.2 and 5.2 mV, so seed 1 was an unlucky
   draw of the core's devices and the extracted sigma runs about 20% above the schematic's for a reason
   not separated. The buffer's offset reached out with its gain of 2.08, a quarter of the variance, so its
   pair went from 40/1 to 80/2 (four times the area, in two units). The longer pair kept the buffer's
   margin at 63 degrees at ff_70C_1v90, where 160/1 left 47.8 degrees. The row reads 24.4 mV with seed 1
   on the extracted core, and 19.9 and 16.7 mV with seeds 1 and 2 on the schematic.

Buffer response in the band
   In place at trim code 01, the buffer's gain from sk to out rose 1.3% near 4.5 MHz at tt_25C_1v80 and
   fell 3 dB at 10.7 MHz at ss_0C_1v70, so a full-scale pulse reached out 1.7% higher at ff_70C_1v90 than
   at ss_0C_1v70 for the same height at sk, and its poles, which do not scale, moved the full scale over
   the codes. The loop crossed 0 dB near 10 MHz with a loop gain of only 12 at 1 MHz, and the 4 pF snubber
   on the pull-up gate held the output stage's pole close to that crossing. The tail now carries 140 uA
   and the folding sources 150 uA, the compensation capacitor is 3.4 pF, the snubber 1.5 pF with
   2.8 kohm, and the class-AB bias 60 uA. The gain stays within 0.5% of its 1 MHz value up to 5 MHz and
   is 3 dB down at 23.7 MHz or above at every corner, and the pulse's gain differs by 0.56% over the
   corners (schematic). The buffer draws 0.14 mA more at tt_25C_1v80.

Cascode pole in the buffer's local loop
   With the snubber under 1 pF or left out, the response stayed flat past 40 MHz but the buffer's phase
   margin fell to 20 to 35 degrees. The compensation current enters at the nfet cascode's source, and the
   cascode's gm over the capacitor makes a pole near 50 MHz in the output stage's local loop. The snubber's
   resistor keeps that loop resistive above its corner. The cascodes are lvt and 120 um wide, and the
   snubber is the smallest that keeps 62 degrees at every corner.

Buffer noise over the wider band
   A 2 pF compensation capacitor without the snubber raised the channel noise to 558 uV at tt_25C_1v80,
   because the buffer's own 45 nV/rtHz at out, most of it from the nfet mirror, then reached 60 MHz. The
   mirror is now 34/2, which the higher cascode source (about 0.3 V) allows, and the buffer puts
   34 nV/rtHz on out. The tail's fourteen 4/2 units keep 0.27 V across them at ss_0C_1v70 against a
   saturation voltage of 0.15 V.

Time steps of the transient testbenches
   After the repairs, the extracted core holds 1483 wiring capacitors (1028 before) and two amplifiers of
   32 pair fingers each, and a pulse testbench run took 6.6 minutes of CPU at tt_25C_1v80 against 3.7
   before. Every deck capped its step at 0.5 to 1 ns. The whole-channel transients (pulse, wake-up) now
   cap it at 4 ns and the linearity and model transients at 2 ns, and the linearity record ends at 1.1 us
   in place of 1.6 us, 0.7 us past the latest peak as the tail measurement needs. At tt_25C_1v80 the full
   scale moved by 0.2 mV and the peaking time by 0.12 ns, the INL from 0.0126 to 0.0128% and the model's
   error not at all, and the runs took 275, 53 and 63 s in place of 393, 192 and 143 s.
