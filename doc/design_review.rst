Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and reported only faults that they could show. A second review of the plan
against the specification followed. Every finding below changed the plan or the way it is verified, and no
limit was eased. The last column names the testbench or run that covers each finding. Benches are those of
``signoff/shaper.toml``, and each runs at tt_25C_1v80, ss_0C_1v70 and ff_70C_1v90.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - First-cut values at code 10 put the four codes at -31% to +15% of nominal. At ff_70C_1v90 the time
       base is 0.765, and the best code left a -11.8% zero error and a tail near 1%.
     - serious
     - Shaping values are given at the nominal time base (m = 1). Every shaping resistor is 0.75 R plus
       segments of R/6 and R/3, so the codes sit at m = 0.75, 0.917, 1.083 and 1.25. Code 10 stays the
       default.
     - ``pulse``: code, tail and peaking at each of the four codes, tail row at ff_70C_1v90
   * - R2
     - Bare folded cascodes driving the 7 to 11 kohm networks have a loop gain of 4 to 5, losing about 25%
       of the gain, and the loss moves with the code.
     - serious
     - ``opamp_fc`` adds a class-A output stage with cascode compensation to the folded cascode. The buffer
       gain, 2.08, is set from the simulated chain.
     - ``stability``: loop gain at 2 MHz (``loop2meg_pz``, ``loop2meg_lpf``, at least 30); ``pulse``: full
       scale at all four codes
   * - R3
     - Counting only the poles, the plan's peaking came out 113 to 135 ns at tt and up to 144 ns at
       ss_0C_1v70.
     - serious
     - The pole time constants were scaled from the simulated channel (the first cut peaked at 125 ns at
       ss_0C_1v70, and the poles were then shortened by 8%). The zero stays at 1 us.
     - ``pulse``: peaking row at every corner
   * - R4
     - At tt codes 01 and 10 tie on tail within hundredths of a point while their peaking times differ by
       17 ns, so the chosen code and the printed peaking flip.
     - serious
     - Codes within 0.1 point of the smallest tail count as tied, and of those the one whose peaking is
       nearest 100 ns is taken.
     - ``tests/test_measure_trim.py``: ties and unequal values in both orders
   * - R5
     - A Miller-compensated buffer passes vdd to out above its dominant pole, leaving 32 to 39 dB at 1 MHz.
     - serious
     - Cascode compensation into nfet cascode sources in the buffer and in ``opamp_fc``, capacitors to vss,
       no series switch or logic line at vdd on a bias node, trim lines low-pass filtered, and trim switch
       wells tied to their own terminals.
     - ``psrr`` at every corner and over eight mismatch samples
   * - R6
     - The start-up row divided by an operating point that could itself be the zero-current state, so a
       start-up that never fired could print 1.0.
     - serious
     - The reference is a transient at the same corner in which en rises on a settled supply. The run ends
       with an error if that current is below half the design current (2.5 of 5 uA).
     - ``startup``: two transients
   * - R7
     - The ac and noise benches reach their operating point before any clock edge, so a held or unbiased
       channel could read high rejection and low noise.
     - serious
     - ``psrr``, ``noise``, ``stability`` and ``inl`` instantiate ``shaper_analog`` with hold released by a
       source. They print supply current, out - vbl and the reference current, and end with an error
       outside 0.7 mA, 2.5 uA and 100 mV.
     - ``psrr``, ``noise``, ``stability``, ``inl``
   * - R8
     - Flops clocked at 20 MHz while asleep draw about 6 uA, and d_cosim draws no supply current.
     - serious
     - en gates the sequencer clock at its root, and the gate also closes once ready is set. The power
       testbench runs the synthesised sequencer as kit cells at transistor level, so power and power-down
       count the logic's current.
     - ``power``
   * - R9
     - ready rises at a fixed 4.6 us whether or not the channel has settled.
     - minor
     - The wake-up bench places a test pulse at ready's rising edge and fails the run if its peak is off by
       more than 1% or the baseline by more than 2 mV.
     - ``wakeup``
   * - R10
     - With the reference on and hold closed, each amplifier would drive its offset times its gain into a
       closed switch, and the buffer its full current into vbl.
     - minor
     - Every amplifier's power-down follows hold, so the amplifiers are off while hold is closed.
     - ``wakeup``, ``power``
   * - R11
     - Rs near 2 k lets the 2 ns edge steer the pole-zero input pair 70 to 85% at full scale.
     - minor
     - Rs = 3.3 k (Rs Cpz = 6.6 ns), and the pole-zero tail current is 140 uA.
     - ``inl``: peaking time at each amplitude and its spread
   * - R12
     - The sk node's parasitics move the peak by -0.46% for each 1% of C22, and the Sallen-Key switches sit
       on swinging nodes.
     - minor
     - C22 counts 0.1 pF of node parasitics. The R22 switches are placed at the middle node, away from the
       follower input, and are low-threshold pairs. The extracted core is still to be judged.
     - ``inl``: on-resistance spread of a spare switch over 0.9 to 1.09 V, held to 115 ohm by the
       project's own row ``switch_ron_spread``; the extracted core is pending
   * - R13
     - The power total was misadded, and the beta multiplier's currents rise 27 to 55% at ff_70C_1v90.
     - minor
     - Budget corrected to 1.42 mA and 2.56 mW at tt. The datasheet gives the active power at each
       corner from the power-down row's runs at 70 C.
     - ``power`` at tt and at 70 C at every corner; the datasheet's power section
   * - S1
     - The INL row divides by the 350 mV full scale of out. Measured at the core's sk node, where full scale
       is about 185 mV, a 1.7 mV deviation would print 0.49% for a true 0.92%.
     - serious
     - The ``inl`` bench measures peak heights at out, with the transistor buffer after the core, and
       divides by 350 mV. The extracted-core configuration must keep the buffer after the core.
     - ``inl``; ``tests/test_measure_inl.py``

Layout and first-cut review
---------------------------

The plan for the drawn core and the model was read against the built channel and the sign-off rules, and
the first cut was then read as a design review from its netlists, benches, waveforms and figures at all
three corners. Neither review simulated anything of its own. Findings L1 to L5 come from the first, B1 to
B3 from the second, which found no fault that fails a row, and B4 from the datasheet read against the
built channel.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - Each stage held an ideal loop probe (``vloop``). LVS refuses ideal elements in a drawn block, and
       without the probe the stability deck's ``alter`` on it would void all four stability rows, so the
       buffer fault would crash instead of being caught.
     - serious
     - Each stage's loop runs through a short drawn metal resistor (sky130_fd_pr__res_generic_m1, 1 um by
       2 um) from the amplifier output to the stage output. The stability bench places its injection
       source across it, under the extracted core's flat net names.
     - ``stability`` on the extracted core at every corner; the buffer fault
   * - L2
     - ``circuits/shaper_core.spice`` holds only the three stage instances, so lvs, pex and every deck
       that instantiates the core could not run.
     - serious
     - ``shaper_core`` is listed with every schematic file beneath it (stages, amplifiers, trim switch)
       in both configurations.
     - lvs in ``signoff/shaper_core.toml`` and ``signoff/shaper.toml``
   * - L3
     - With bias and buffer listed as cells without layout in the analog configuration, the inl row could
       never pass, and left unlisted they would be undefined.
     - serious
     - ``signoff/shaper_core.toml`` lists only ``shaper_core``. Its deck ``benches/inl_core.sp`` includes
       the schematic bias and buffer, and the kit's cells for the hold drive, and measures at out over
       350 mV.
     - inl row of ``signoff/shaper_core.toml`` at every corner
   * - L4
     - The command benches and ``channel.spice`` included the core's own files, so the transient rows
       would have kept running the schematic, and nothing would have shown it.
     - serious
     - ``shaper_core`` is in the ``cell`` list of every command bench, the model bench's too, and no deck
       includes a file of the core. Every bench that simulates the core prints ``core_caps``, the count of
       wiring capacitors in the netlist that it ran, and the project's rows ``extracted_*`` require at
       least one. The datasheet's generator takes each figure's view from the configuration and that
       count, not from the row's status.
     - ``extracted_pulse`` to ``extracted_startup`` in ``signoff/shaper.toml``;
       ``tests/test_measure_netlist.py``; the datasheet generator's tests
   * - L5
     - One unit missing from the buffer's R2 string moves the gain by -2.3%, inside every function row, and
       a model would follow the faulty buffer.
     - serious
     - The model bench prints every parameter that it fits in place, and the project's rows bound those
       that the design fixes by ratio: the buffer gain within 1% of 2.08, the first-order gain within 1%
       of 2, and the Sallen-Key Q within 0.64 to 0.70. The planted fault
       ``tests/faults/buffer_r2_unit_missing.patch`` removes that unit.
     - ``model``: rows ``model_gain_buffer``, ``model_gain_lp`` and ``model_q_sk``; the fault, caught by
       ``model_gain_buffer``
   * - B1
     - The buffer's compensated node slewed at 5 V/us (20 uA into 4 pF) while out rises at 6.5 V/us at full
       scale, so all of the 0.30% INL at tt_25C_1v80 came from the buffer.
     - minor
     - The buffer's folded branches carry 80 uA, so the node slews at 19.4 V/us at tt_25C_1v80 and
       13.8 V/us at ss_0C_1v70. The inl bench prints the INL at sk beside the INL at out, and the ratio of
       slewing capacity to the pulse's steepest rise.
     - ``inl``: ``inl_sk_pct``, and the project's row ``buffer_slew_ratio`` (at least 2)
   * - B2
     - The output baseline sat up to 16 mV below vbl over the mismatch samples, a figure the datasheet
       needs and no row printed.
     - minor
     - The psrr bench's ``op_offset_mv`` is the project's rows ``baseline_offset`` at every corner and
       ``baseline_offset_mismatch`` over eight samples, both within the 45 mV of the headroom plan.
     - ``psrr``
   * - B3
     - ``make corners`` ended with an error and kept no record, so a datasheet's minimum, typical and
       maximum could not come from one run.
     - minor
     - ``make corners`` runs every bench at each corner through ``benches/record_corners.py`` and writes
       ``doc/corners.md``, with tt-only rows and failures marked.
     - ``doc/corners.md``; ``tests/test_measure_record.py``
   * - B4
     - The datasheet and README gave 86 deg of buffer margin, from before the buffer redesign, against
       63 to 71 deg.
     - minor
     - Both generated again from the sign-off records.
     - ``make datasheet``
