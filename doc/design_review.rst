Design review
=============

The plan of rubvco was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by hand with the
kit's model parameters and ran no circuit simulation. A second reading of the
plan and the specification added one more case (row 10), and a reading of
the first circuit and of the plan for the drawn core, the model and the
logic added rows 11 to 17. The table below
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

Cases worked through and found sound by the reviewers (power, switch
on-resistance against tank Q, band overlap, buffer swing, phase noise by the
Leeson method, varactor polarity, DC headroom of the core and the latch
stack, long-gate resolution, the count crossing and the CI load) were hand
calculations. Each is checked again by the bench that holds its figure.
