Design review
=============

The plan of rubvco was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by hand with the
kit's model parameters and ran no circuit simulation. A second reading of the
plan and the specification added one more case (row 10), and a reading of
the first circuit and of the plan for the drawn core, the model and the
logic added rows 11 to 17. A reading of the first release (layout
scripts, extracted and merged netlists, the model and the CI records)
added rows 18 to 28, and a reading of the plan for the quadrature mode
added rows 29 and 30. The table below
keeps every fault that was shown, its fix, and the bench or test that now
covers it. Figures named in the last column come from the schematic unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The upper tank mode (near 7 GHz) nearly starts at code 7, vtune
       1.4 V, because the primary capacitance is too small for a 14 dB
       wanted-to-upper impedance ratio.
     - high
     - The primary carries a fixed MIM capacitor in the core, and the pair
       is sized for a loop gain of at least 2 in the wanted mode and at most
       0.6 in the upper mode at every code and tuning end.
     - ``modes`` bench (project rows ``loop_gain_wanted`` and
       ``loop_gain_upper``). ``sweep`` starts codes 0 and 7 with a kick in
       the upper-mode shape and counts ``wrong_mode``.
   * - 2
     - The plan's amplitude formula was twice too large for a switching
       pair, which would put the model's signal power and varactor
       capacitance off.
     - medium
     - The budgets and the model use (2/pi) Itail Rp, and the model takes
       the varactor's capacitance at the secondary amplitude that the mode
       shape gives.
     - Largest and least amplitude of ``sweep`` (project rows
       ``amplitude_max`` and ``amplitude_min``), the model test with a
       known answer (4 mA into 300 ohm gives 0.764 V,
       tests/test_model.py), the ``model`` bench (row
       ``model_agreement``, codes 0, 3 and 7 at three tuning voltages) and
       the ``model_fit`` amplitude rows at codes 0 and 7.
   * - 3
     - A DC-coupled CML-to-CMOS converter puts its input pair in triode.
     - medium
     - The converter input is AC-coupled and rebiased, and every stacked
       prescaler device keeps Vds - Vdsat of at least 50 mV.
     - ``prescaler_op`` bench (project row ``prescaler_headroom``), and the
       division ratio at every ``sweep`` point (project row
       ``division_everywhere``).
   * - 4
     - The amplitude falls by half from code 0 to code 7 with a fixed tail,
       and the off bank switches and the varactors can see more than 2.0 V
       across a gate oxide.
     - high
     - Amplitude window of 0.6 to 1.3 V over all codes, oxide budget of
       2.0 V, and the off bank switches biased near vdd/2 through their
       bias resistors. A fixed tail cannot hold the window over the codes
       and corners, so b1 and b2 steer boost current into the pair: 2.75,
       3.25, 4.0 and 4.5 mA for codes 0 and 1, 2 and 3, 4 and 5, 6 and 7.
     - ``sweep`` prints the largest and least primary amplitude and the
       largest voltage across any oxide of the tank (project rows
       ``amplitude_max``, ``amplitude_min`` and ``oxide_max``).
   * - 5
     - With the short gate one count is 80 MHz, more than a band step, so a
       strict fall of the counts cannot be promised.
     - low
     - Pass is judged with the long gate only. short_gate is latched when a
       test starts, and pass stays low when it was set, while done and the
       scan words behave as usual.
     - ``logic`` bench (row ``logic_bench``): the short-gate case around the
       model and a short-gate case whose counts would pass a long gate,
       both with pass 0 and every word exact.
   * - 6
     - A dead band reads 0 and a band in the upper mode reads far above the
       high limit, and both could pass. With a static input the first CML
       stage could free-run and give a plausible count.
     - high
     - Besides the strict fall and the two limits, every long-gate count
       must lie inside 640 to 1440 (1.6 to 3.6 GHz). The first CML stage
       carries a built-in input offset, so a static input holds it still.
     - ``logic`` bench: dead bands at codes 0, 3 and 7, code 0 in the upper
       mode (count 3360), counts of 1441 and 639, each with pass 0, and
       counts at both window edges with pass 1. ``top`` counts clk_div
       edges after en falls (row ``clk_div_static_en_low``).
   * - 7
     - An enable switch under the tail pulls the tail's inversion charge
       from the bias filter, and the filter's long RC recovers it long
       after the start-up limit.
     - high
     - The enable steers the tail current between the pair and a dummy
       branch to vdd, so the tail stays in saturation and its gate does not
       move.
     - ``startup`` starts from an operating point with en low, uses a real
       en edge, runs five filter time constants and prints ``settle_ns``
       and the tail-gate droop.
   * - 8
     - At the fast corner, code 0 can push clk_div above the clock that the
       logic is timed at, and division was planned only at mid band.
     - medium
     - ``sweep`` carries the whole prescaler and checks division at every
       point. The flow times clk_div at 200 MHz, because code 0 reaches
       about 182 MHz after the prescaler at the fast corner and the
       crossings.
     - ``sweep`` (project row ``division_everywhere``) and ``flow`` (rows
       ``flow_setup``, ``flow_hold`` and ``flow_route``).
   * - 9
     - The kit's MIM corners move the unit capacitance by about 12%, which
       the planned corner margin did not cover.
     - high
     - The union of bands at tt is aimed at 2.17 to 2.76 GHz, so that a
       5.5% shift still covers 2.30 to 2.60 GHz.
     - ``sweep`` coverage rows at tt, ss_cold and ff_hot and their
       mismatch rows, and ``make crossings`` at four crossing corners
       (doc/crossings.md).
   * - 10
     - A dead band can still clock the counter. The converter is AC-coupled,
       so with a still input its two inputs decay to one bias, its
       high-gain stage idles near the inverter threshold and device noise
       (absent from a transient) toggles it near 550 MHz, which reads a
       count of about 880.
     - high
     - The converter's input rebias carries a deliberate offset, well above
       its mismatch and noise and well below the CML swing, so a still input
       parks its output at a rail.
     - ``prescaler_op`` finds the converter's trip point with a DC sweep
       and prints how far the parked input sits beyond it and the parked
       output level, in eight fixed-seed mismatch samples (project rows
       ``converter_parked_margin``, at least 30 mV, and
       ``converter_parked_output``). ``top`` shows that a running divider
       still toggles the converter.
   * - 11
     - The off bank switches lose their bias whenever another bit is on.
       All six bias resistors returned to one divider node, which an on
       bit pulls to ground through its pull-downs (0.09 V at codes 3 and
       6), and the off switch terminals then swung to -0.42 V.
     - high
     - Each bit takes its off bias from a divider on its own inverted
       control, so an off switch rests near vdd/2 whatever the other bits
       do. A gate clamp on each switch driver keeps the on switches under
       the 2.0 V oxide budget that the repair had used up.
     - ``bank_op`` (project row ``bank_off_bias``, least DC level of an
       off switch terminal over every code) and ``sweep`` (project rows
       ``off_switch_min`` and ``oxide_max``), on the extracted bank.
   * - 12
     - Phase noise was estimated only at codes 0 and 7, where every switch
       is in one state, so row 11 could not move it.
     - medium
     - Every code is estimated at both tuning ends.
     - ``phase_noise`` (row ``phase_noise``), on the extracted core.
   * - 13
     - The lower end of the band union had 2 MHz of margin at ff_hot, and
       extraction moves both ends.
     - medium
     - The coil inductance centres the union between the limits on the
       extracted core. The margins reached are in doc/design_notes.md.
     - ``sweep`` coverage rows and their mismatch rows, on the extracted
       core, and ``make crossings`` (doc/crossings.md).
   * - 14
     - A circuit fault planted in the schematic of a drawn block can turn
       no row red, because every bench simulates that block's extraction.
       Swapping two bit weights leaves the set of bands, and so the union
       ends, unchanged.
     - high
     - Circuit faults go into files that stay simulated as written (the
       coil model here), and slips in drawn blocks are planted in their
       layout scripts. The model's own figures have a short bench,
       ``model_fit``, which also counts the codes whose model frequency
       does not fall with code.
     - ``[[fault]]`` entries in signoff/rubvco.toml (coil resistance,
       caught by ``coil_q_primary``; a coupling line dropped from the coil
       model, caught by ``model_union_low``) and signoff/rubvco_core.toml
       (a tail unit on the wrong bus, caught by ``lvs``). ``model_fit``
       rows ``model_band_order``, ``model_union_low`` and
       ``model_union_high``.
   * - 15
     - Magic extracts one device a finger, about 970 MOS devices in the
       core and bank against 81 schematic instances, which would multiply
       the run time of every bench.
     - high
     - The benches simulate the project's own extraction: Magic's netlist
       and capacitances, with the fingers of each schematic transistor
       merged into one instance of its total width and finger count
       (never m=). One instance a schematic transistor also keeps the
       varactor loss as the schematic models it (see doc/design_notes.md).
     - ``make extracted`` (layout/merge_fingers.py and its tests in
       tests/test_merge_fingers.py). CI time is in the closing note of the
       run.
   * - 16
     - The crossing corners were planned for two ``sweep`` runs only, so
       fast and hot at low supply and every other bench were never run
       there.
     - medium
     - Every bench but ``selftest`` runs at four crossings (ss, -40 C,
       1.98 V; ff, 85 C, 1.62 V; ss with low passives; ff with high
       passives).
     - ``make crossings``, results in doc/crossings.md.
   * - 17
     - With counts 20 to 35 apart, ``>=`` in place of ``>`` in the falling-count
       rule passes every planned logic case.
     - medium
     - Cases with equal counts at codes 0 and 1 and at codes 6 and 7, whose
       limits are met so that only the strict fall can fail them, and a
       one-count step between codes 3 and 4 with pass 1.
     - ``logic`` bench, and the planted fault
       tests/faults/nonstrict_fall.patch, caught by ``logic_bench``.

   * - 18
     - Each metal-1 drain strip of the core's steering switch carried
       1.125 mA at codes 6 and 7 through two via1 cuts, about 1.9 times the
       kit's limit at 90 C (0.29 mA a cut, 2.8 mA/um of metal 1). A
       capacitance-only extraction cannot show it.
     - high
     - Every strip on the tail-current path is tapped at both ends with
       enough via1 cuts and strapped in metal 2, the steering switches have
       16 fingers, and the common verticals are wider. A script reads the
       drawn GDS and prints each strip and via array against its limit at
       the 4.5 mA of code 7.
     - ``current_density`` bench (layout/current_density.py and
       tests/test_current_density.py), row ``core_current_density``.
   * - 19
     - The primary was not symmetric: the MIM's bottom plate hung on
       tank_n only (18.5 fF to ground against 9.0 fF), the two risers used
       different metals and the pair was drawn ABAB.
     - medium
     - The primary MIM is two halves connected anti-parallel, both risers
       use the same metals, and the pair is drawn ABBA with end dummies.
     - ``symmetry`` bench on the extracted core and bank, rows
       ``primary_symmetry`` and ``secondary_symmetry``.
   * - 20
     - The varactor loss depended on how the netlist grouped fingers (the
       kit's pfet has a fixed body resistance an instance), the well
       resistance of the drawn geometry was modelled nowhere, and the
       bank's own sign-off judged a different netlist from the macro's.
     - medium
     - The project's extraction adds a well resistance from the drawn
       geometry and the kit's n-well sheet resistance
       (layout/varactor_well.py), ``bank_ac`` reads the netlist that the
       macro simulates, and the macro is signed off on the lower Q. With
       the well modelled the code-7 Q fell to 13.6 at ss_cold, so the
       varactors are now drawn as two-finger devices in shared tap rings,
       which keeps every gate within 0.56 um of a tap (Q 26.9 at ss_cold).
     - ``bank_ac`` in signoff/rubvco_bank.toml on the merged bank, row
       ``bank_q_code7``; tests/test_varactor_well.py.
   * - 21
     - The finger merge gave a shorted dummy Magic's whole common diffusion
       on top of the shares already given to its neighbours, about 45 fF
       that does not exist on the tail's common node.
     - medium
     - Where drain and source are one net, the merge keeps only the
       diffusion not already shared out on that node.
     - tests/test_merge_fingers.py (a shorted dummy between two fingers).
   * - 22
     - The power row counted the bench's LO load: the mixer quad's drains
       sat on vdd and its gates followed the LO common mode, 3.27 mA at
       ff_hot, and at ss_cold the quad never switched.
     - medium
     - The quad is AC-coupled through the kit's MIM, its gates are biased
       at the switching point by a replica, and its drains and sources sit
       on the mixer's own sources. Power is held at 22 mW at every corner
       in both LO modes, at code 3 and at code 7.
     - ``top`` and ``supply``, rows ``power_corners``,
       ``power_direct_corners``, ``power_code7_corners`` and
       ``power_code7_direct_corners``. ``make crossings`` for the crossing
       corners (doc/crossings.md).
   * - 23
     - The bias-line noise was left out of the phase-noise estimate. About
       9.9 nV/rtHz on the tail gate at 1 MHz, with a current-to-frequency
       gain near 1.5 MHz/mA, is about -125 dBc/Hz alone.
     - medium
     - ``phase_noise`` adds the bias-line term (.noise of the bias block at
       the tail gate, times the frequency sensitivity to tail current at
       each point, as narrowband FM), the locked rows read the sum, and the
       bias filter's corner moves well below 1 MHz. The model's pn_1mhz
       adds the same term.
     - ``phase_noise`` prints the Leeson term, the bias term and their sum.
   * - 24
     - The model's supply and temperature terms were unchecked: only the
       core carried slopes, no bench compared the model away from a
       corner's own conditions, and no row held the model's amplitude.
     - medium
     - Every block is characterised at a supply step and a temperature
       step, and the model is compared with the transistors at 1.62 V,
       1.98 V and a second temperature.
     - ``model`` bench, rows ``model_away_from_corner`` and
       ``model_amplitude_agreement``. Model tests with unequal, lossy
       tanks and non-zero slopes.
   * - 25
     - The upper-mode kick ran at 7.5 GHz for 2 ns while the upper-mode
       peaks lie at 7.96 to 9.46 GHz, so it could not fail.
     - low
     - Each upper-mode case is kicked for 3 ns at the peak that an AC run
       of the same point with the core biased finds, with the current that
       holds the primary at the wanted mode's amplitude there.
     - ``sweep`` upper-mode cases (row ``tank_mode``).
   * - 26
     - No absolute maximum was given for vtune. A charge pump railed at vdd
       puts about 2.5 V across the varactor oxide.
     - low
     - The oxide voltages with vtune at 0 V and at vdd are simulated at
       ff_hot and at the fast crossings, and the datasheet gives an
       absolute-maximum table.
     - ``vtune_rail`` bench, doc/crossings.md.
   * - 27
     - The flow ignored antenna and electrical violations, the datasheet's
       logic counts were stale, and the 640 to 1440 window and the
       one-count reading were not stated.
     - low
     - The flow prints slew, capacitance, fanout and antenna violations as
       figures, held at 0. The datasheet's counts come from the logic run
       it names. The datasheet and doc/selftest_logic.md state the window
       as the project's rule and the one-count reading.
     - ``flow`` rows ``flow_electrical`` and ``flow_antenna``; datasheet.
   * - 28
     - Each bank switch held more drain on its c side than on its a side
       (11.72 um2 against 10.56 um2).
     - low
     - Each switch is drawn as two mirrored halves or with end dummies.
     - ``symmetry`` bench, sec_p against sec_n.
   * - 29
     - The quadrature mode could pass 22 mW at the fast corner: 8.74 mA
       plus 2.5 mA at 1.98 V is 22.4 mW at code 7.
     - medium
     - The quadrature generator is held to 2.0 mA at tt, and power is held
       at every corner in both modes at code 7.
     - ``supply`` rows ``power_code7_corners`` and
       ``power_code7_direct_corners``.
   * - 30
     - A 20% wider bank LSB with the same varactor leaves 1.12 LSB steps of
       overlap at high MIM, against 1.5, and one third more varactor costs
       amplitude (0.587 V at ss_cold, code 7).
     - medium
     - The LSB and the varactor are sized together for at least 1.5 steps
       of overlap at every corner, and the attempts at more margin are
       recorded in doc/design_notes.md.
     - ``sweep`` figure ``overlap_steps`` at every corner.
   * - 31
     - README and datasheet applied the tank's oxide row to every device,
       the generator's mismatch samples to every part, and omitted the bias
       settling before start-up.
     - low
     - Each statement is narrowed, and the bias settling time is given.
     - Datasheet.

Cases worked through and found sound by the reviewers (power, switch
on-resistance against tank Q, band overlap, buffer swing, phase noise by the
Leeson method, varactor polarity, DC headroom of the core and the latch
stack, long-gate resolution, the count crossing and the CI load) were hand
calculations. Each is checked again by the bench that holds its figure.
