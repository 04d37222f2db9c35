# Design notes

Each design failure met while building rubvco, with its cause and its fix.
Figures come from `signoff sim signoff/rubvco.toml BENCH` at the corner
named. Notes written before the core was drawn are on the schematic (the
xschem cells with junction areas and estimated wire loads of the tank nets);
later notes say when the core and the bank are extracted.

## Tank and core

| Failure | Cause | Fix |
|---|---|---|
| The accumulation-mode varactors had a Q near 3 at 2.44 GHz and pulled the tank Q far below the coil's 10 | At L = 0.5 um the channel resistance between the gate edge and the well contacts is large | Varactor fingers at L = 0.15 um, many in parallel |
| The pair did not start at code 7 (small-signal loop gain under 1.5 in the `modes` bench) | A pair of W = 24 um has too little gm at 2 mA for the loaded Rp at the low band | Pair widened to W = 64 um (16 fingers); the upper-mode loop gain stays at 0.44 (`modes`, tt) |
| The band union at tt ended at 2.709 GHz (`sweep`, tt, primary MIM 24 x 24 um), short of the 2.76 GHz that leaves room for the kit's MIM corners | The fixed primary capacitance pulled every band down | The primary MIM is 23 x 23 um, which moved the union to 2.162 to 2.790 GHz (`sweep`, tt, 3.5 mA tail) while the upper-mode loop gain stayed at 0.46 (`modes`, tt) |
| The largest primary amplitude was 1.405 V at code 0, vtune 0.2 V (`sweep`, tt), over the 1.3 V of the amplitude window | With a fixed 4 mA tail the amplitude follows Rp, which falls by about half from code 0 to code 7 and again with vtune as the varactors go into accumulation | See the next entry |
| A fixed tail of 3.5 mA gave 1.331 to 0.615 V and one of 3.75 mA gave 1.405 to 0.659 V (`sweep`, tt, with the primary MIM at 23 x 23 um) | The amplitude spread over the codes and tuning ends is 2.16 to 1, and the window of 0.6 to 1.3 V allows 2.17 to 1, so no fixed tail leaves margin at both ends | The band MSB steers 1 mA more from boost units into the pair in codes 4 to 7, on top of 3.25 mA, with the same steering as the enable so that the tail gate does not move |
| With that step the amplitude reached 1.365 V at ff_hot, code 0, vtune 0.2 V (`signoff run`, 2026-12-24, sweep at ff_hot), while ss_cold gave 0.659 V at code 7, vtune 1.4 V | Process and temperature move the amplitude by about 9% each way, and one step leaves a spread of 1.6 to 1 inside each half of the codes | The tail is 2.75 mA, b1 adds 0.5 mA and b2 adds 1.25 mA, so codes 0 and 1 run at 2.75 mA, 2 and 3 at 3.25 mA, 4 and 5 at 4.0 mA, 6 and 7 at 4.5 mA. The amplitude is then 0.693 V (ss_cold) to 1.230 V (ff_hot) (`sweep` at each corner) |
| The off bank switches lost their bias whenever another bit was on: the shared divider node fell to 0.16 V at codes 1 and 4 and 0.09 V at codes 3 and 6, and off switch terminals swung to -0.42 V (`sweep`, every corner) | All six bias resistors met at one node, and an on bit pulled its two resistors to ground through its pull-downs | Each bit takes its off bias from a divider on its own inverted control (vdd/2 while the bit is off, ground while it is on), with its own MIM to ground |
| With that repair the largest oxide voltage rose to 2.004 V at ff_hot (`sweep`, ff_hot, codes 1, 3, 5 and 7) | An on switch now rests exactly at ground, its gate at the 1.98 V supply, and its terminals dip 24 mV below ground with the swing, so nothing was left of the 4 mV margin that the shared node had given | The last driver of each switch gate has a long pfet (W = 2, L = 0.5) against a 91 kohm resistor to ground, so an on gate sits about 0.1 V under vdd. The largest oxide voltage is 1.905 V (`sweep`, ff_hot) and the least amplitude moved by under 1% |
| The lower end of the band union was 2.298 GHz at ff_hot, 2 MHz inside the 2.30 GHz limit (`sweep`, ff_hot) | The union at tt (2.163 to 2.802 GHz) sat high, so the fast corner used up the margin at the low end while the slow corner kept 85 MHz at the high end | The coil inductance is the one control that moves every band alike without touching the drawn core. At 2.065 nH (Rdc scaled with it to keep Q = 10) the schematic gave 2.262 and 2.642 GHz at the two corners (`sweep`, ff_hot and ss_cold) |
| The drawn core moved every band down by 1.1 to 1.6%, so the upper end of the union fell to 2.601 GHz at ss_cold (`sweep` with the extracted core, ss_cold) | The layout adds about 77 fF across the primary, 47 fF of it between the MIM's plate connections, and the 30 fF estimates per tank net were dropped with it | The coil went to 2.01 nH (Rdc 2.704 ohm) to centre the union again |
| With the bank drawn too, the union at the two corners spanned only 2.220 (ff_hot) to 2.544 GHz (ss_cold), and at 1.90 nH it was 2.283 to 2.616 GHz, 17 and 16 MHz inside the limits (`sweep`, extracted core and bank) | The bank's secondary wiring holds 149 fF a side to ground, most of it the varactors' own poly and gate straps, against the 40 fF estimate. Fixed capacitance narrows the tuning ratio, and the MIM corners spread code 7 (11.5% from ss_cold to ff_hot) more than code 0 (7.5%) | See the next entry for the margin. The coil inductance sets where the union sits |
| The upper-mode loop gain was 0.614 at the ss_passive_low crossing, over the 0.6 row (`modes`, extracted core and bank, coil at 1.90 nH, k = 0.8) | Low capacitors leave less primary capacitance against the upper mode, while the slow, cold pair has the most gm per unit current | The coil coupling is 0.85, inside the 0.7 to 0.92 of stacked coils (Integrated Inductors and Transformers, section 4.2). The smaller leakage inductance lowers the upper mode's impedance, so the upper-mode gain fell to 0.453 there and the wanted-mode gain rose to 2.54 at ss_cold (`modes`). The inductance is 1.853 nH to centre the union again |
| Merging every finger of a varactor into one instance (W = 1152, nf = 288) read a bank Q of 11.4 at code 7, against 48.9 for Magic's single fingers and 32.8 for the schematic (`bank_ac`, tt) | The kit's model gives an accumulation-mode pfet a loss that grows with the finger count of one instance, so the count per instance changes the tank Q | The project's extraction merges fingers into one instance a schematic transistor (W = 96, nf = 24 for a varactor), which reads 37.3. The rest of the difference to the schematic is its nrd and nrs |
| With the varactor's n-well resistance drawn into the extraction, the bank's Q at code 7 fell to 17.4 at tt and 13.6 at ss_cold against at least 20 (`bank_ac` on the merged bank), and the least primary amplitude at tt to 0.455 V against 0.6 V (`sweep`, tt, code 1, vtune 1.4 V) | In accumulation the charge under a pfet varactor's gates reaches vss only through the n-well to the n-tap ring, about 2.7 um of well along each 4 um finger, about 83 ohm for a 24-finger device. Grouping the fingers in the netlist had hidden this loss behind the kit's fixed body network | Each varactor instance (W = 96, nf = 24) is drawn as 12 devices of two 4 um fingers, neighbours sharing a side of their n-tap rings, so every gate lies within 0.56 um of well from a tap: about 11 ohm an instance instead of 83. The bank's Q at code 7 is 32.5, 26.9 and 37.9 at tt, ss_cold and ff_hot (`signoff run signoff/rubvco_bank.toml`). See the attempts below |

The well resistance comes from layout/varactor_well.py, which runs after the finger merge on the bank's netlist. It reads each p-channel device inside an n-tap ring from the drawn GDS, with its gate area and the ring's inner rectangle. The well inside the ring is a uniform sheet of the kit's n-well sheet resistance, held at vss along the ring's inner edge, and the gate current enters evenly over the gate area, because the 0.48 um finger pitch is small against the finger. The series resistance is the current-weighted mean potential over the total current, a double sine series on the ring's rectangle, and it is written in squares for each instance in proportion to its share of the fingers, so it does not depend on how fingers are grouped. Each varactor's drain, source and body move to a node of their own, joined to vss by a kit resistor of those squares that follows the corner's sheet resistance (sw_rnw) and the n-well temperature coefficients. The conduction of the accumulation layer itself and the path through the p+ junctions are left out, which would lower the resistance, and so is the pinching of the well under STI and p+, which would raise it. The kit's fixed body network stays in series, so the estimate leans towards a low Q. `bank_ac` now judges the same netlist as the macro, and the two groupings (one instance a finger or one a schematic transistor) differ by about 2 in Q instead of 12, the merged one lower.

The largest oxide voltage of the sweep is the gate-to-varactor-well voltage at vtune 1.4 V (about 1.85 V at ff_hot), now that the gate clamp holds the on bank switches about 0.1 V under the supply.

The bias line adds phase noise of its own, because the tail current moves the frequency by up to 17.7 MHz/mA (ff_hot, code 0, vtune 0.2 V). With the bias filter's resistor at L = 125 um (about 125 kohm, a corner near 100 kHz) the tail gate saw 4.4 nV/rtHz at 1 MHz, and ff_hot gave -113.8 dBc/Hz at that point, a bias-line term of -114.2 on a Leeson term of -124.0, past the -116 dBc/Hz stretch row (`signoff run` on a clean clone of b9c7515, 2026-12-25). The resistor's own thermal noise dominates there, and behind the filter it falls as one over the square root of the resistance. The resistor is now L = 500 um (about 500 kohm, a corner near 25 kHz): 2.6 nV/rtHz and -118.6 dBc/Hz at ff_hot, with a bias-line term of -120.0 (`phase_noise`, ff_hot, 2026-12-25). The filter's time constant is then about 6.4 us, which the tail gate never sees in normal use, because en steers the tail current and leaves the gate where it is.

The unused boost units are now switched off at their drains instead of steered to vdd, so the tail gate moves a little at a band change that switches boost units. The `band_change` bench steps the macro from code 3 to code 4 (b2's units on, b1's off) through the band pins' 1 kohm. At ff_hot (`signoff sim signoff/rubvco.toml band_change --corner ff_hot`, 2026-12-25, circuit of commit c477331) the tail gate steps by 11.7 mV, and the amplitude goes from 0.97 V at code 3 to 1.19 V at code 4 with no dip in the 10 ns after the step. With en low across the step and raised at 60 ns, the core reaches 90% of its final amplitude 9.3 ns later, within the 11 to 12 ns of `startup`. The bench has no row and is not run by `signoff run`.

The varactor drawing took four attempts after the well resistance went into the extraction, each with `bank_ac` and `sweep` at ss_cold (`--samples 0`):

1. Fingers of 1 um (nf = 96) in rows of 24-finger devices gave Q 33.7, 28.3 and 39.2 at tt, ss_cold and ff_hot, but every micron of gate needed its own gate contact, and the secondary's fixed capacitance to vss rose from 149 to 416 fF a side. The bank's code-7 capacitance read 2.005 pF at ss_cold against at most 2.0 pF, so the drawing was dropped without a sweep.
2. Three-finger devices of 4 um, each in its own ring (32 x 3 a side), gave Q 30.5, 25.0 and 35.9 with 28.7 fF more differential fixed capacitance. At ss_cold the least amplitude read 0.591 V against 0.6 V and the top of the union 2.5877 GHz against 2.60 GHz.
3. Two-finger devices sharing ring sides (48 x 3 a side), with shorter metal 1 on the ring sides, gave Q 32.6, 27.0 and 38.0 and 18.8 fF more fixed capacitance: 0.627 V and 2.5926 GHz at ss_cold.
4. The same with fewer gate risers and via stacks, and 1 um between the sec_p and sec_n rows, adds 13.5 fF: Q 32.5, 26.9 and 37.9, least amplitude 0.720 V at tt and 0.628 V at ss_cold, and the top of the union 2.5956 GHz at ss_cold, 4.4 MHz short. The top of the band moves about 0.49 MHz per fF of fixed secondary capacitance there.

The union was then recentred with the coil at 1.838 nH (Rdc 2.472 ohm, the same Q), about 0.8% less inductance than the 1.853 nH before. That left 6.1 MHz at the high end (ss_cold) and 15.5 MHz at the low end (ff_hot). The frequency moved by 0.40% for the 0.81% of inductance, as a plain LC would, so the coil at 1.831 nH (Rdc 2.463 ohm) moves both ends up by about 0.19% and leaves about 11 MHz at each. The model's union row at ff_hot binds next, because the model reads 1.5 MHz higher than the transistors there (2.286 against 2.2845 GHz), so it keeps about 9.6 MHz.

### Coverage margin

The design target is 25 MHz of margin at both ends of the union at every corner, on the extracted core. It was not reached. Three attempts are recorded, each with `sweep` at ss_cold and ff_hot:

1. Coil at 2.065 nH with the schematic blocks: 38 MHz (low end, ff_hot) and 42 MHz (high end, ss_cold). Drawing the core and the bank took most of it away.
2. Coil at 1.90 nH with the extracted core and bank: 17 and 16 MHz.
3. One third more varactor (16 devices a side, added to the extracted bank with its wiring scaled) widened the tuning ratio by 0.6%, which would give about 23 MHz at each end. The least primary amplitude fell to 0.587 V at ss_cold, code 7, vtune 1.4 V, under the 0.6 V of the amplitude row, because the varactors are the lossiest part of the tank. The change was not kept.

With the varactor's well resistance modelled and the varactors redrawn for it, the margins shrank again. The design target is now 40 MHz at both ends of the union, at least 1.5 LSB steps of overlap between adjacent bands at every corner and a least amplitude of 0.65 V, inside the power budget. With the coil at 1.831 nH, `signoff run` in `.ci/run` on a clean clone of 23cbc08 (2026-12-25, extracted core, bank and quadrature generator) gives:

| Corner | Union | Margin at the binding end | Least overlap | Least amplitude |
|---|---|---|---|---|
| ss_cold | 2.052 to 2.611 GHz | 11.1 MHz (high end) | 2.08 steps | 0.626 V |
| ff_hot | 2.289 to 2.813 GHz | 11.2 MHz (low end) | 1.46 steps | 0.836 V |

None of the three targets is met at every corner, while every row is. The coil was the one attempt at more margin in this release (above), and it balanced the two ends rather than widening the union. The two levers recorded above both cost what is short now: more varactor costs amplitude, and a wider LSB costs overlap at ff_hot, where the bands already overlap by only 1.46 steps. The next attempt is less fixed capacitance on the secondary, the varactor gate straps and tap-ring metal that the well repair added (13.5 fF a side).

The margins of the signed-off circuit are in the README. A wider ratio needs less fixed capacitance on the secondary (a varactor drawn with less gate-strap area) or more tail current at codes 6 and 7 to pay for more varactor.


## Buffer and prescaler

| Failure | Cause | Fix |
|---|---|---|
| `prescaler_op` stopped with "no such device or model name m.xpre.xdiv1.xm7" | Each divider tail had been drawn as a bus-style symbol (M7[1:0]), which xschem names XM7[0] and XM7[1], and ngspice cannot take brackets inside an @-expression | The divider tails are two plain instances each (M7 with M15, M14 with M16) |
| The operating point of `prescaler_op` landed with both outputs of a latch equal | With a static clock pair a latch has a symmetric, metastable solution as well as its two held states | The bench sets each latch to a held state with .nodeset before the operating point |
| A bench with its own `.lib` line ran the models twice and with the wrong corner | signoff supplies the models of each corner and the supply | `.lib` lines and the deck's own supply parameter were taken out of `modes` and `prescaler_op` |

## Self-test logic

| Failure | Cause | Fix |
|---------|-------|-----|
| vlnggen wrote a library named `.so` and a folder named `_obj_dir` | vlnggen names its output after the first argument that ends in `.v` and ignores `.sv` files | `make cosim` links the wrapper into build/cosim under a `.v` name |
| In the trial deck the test started one ref_clk cycle early | test_mode rose together with a ref_clk edge and crossed the bridge threshold first, so that edge already saw test_mode high | Tester edges are placed away from ref_clk rising edges |
| Icarus printed a "sorry" for `unique case` | Icarus ignores the unique qualifier | The sequencer uses a plain case with a default branch |
| The gate-opening check failed on every window | The check allowed one clk_div period of retiming delay, but the two-flop retimer adds up to two | The bound is two clk_div periods |
| Icarus rejected a for loop with two loop variables | Icarus accepts one variable in a for initialiser | The window index is declared outside the loop |
| Icarus stopped with "Unable to bind variable" when the logic bench passed its parameter-file path to the model | Icarus 13 cannot bind a parent's parameter to a child's `parameter string` | The model's PARAMS is untyped, and the logic bench takes the path from the MODEL_PARAMS macro that benches/logic.sh defines |
| Every logic-bench run reported scan_valid wrong in 84 cycles | The bench expected word k within code k's cycles, but word k is shifted out from B + 12 + G, the first cycle of code k + 1 | The expected window of word k starts at the first cycle of code k + 1 |
| With the non-strict fault applied, the case with equal counts at codes 6 and 7 still gave pass 0 | Code 7 (904) was over limit_low (900), so the limit failed the part first | That case sets limit_low to 904 |
| A pass flag that ignored short_latched went unnoticed by the short-gate run around the model | Short-gate counts (28 to 33) are far below 640, so the window alone held pass low | An own-clock short-gate case gives counts that would pass a long gate |
| In a trial of the reset test, gate_retimed stayed x with clk_div held still | rst_n was set low in its declaration, which makes no event at time 0, so the asynchronous resets never saw it fall | The reset test drives rst_n from an initial block |
| Icarus rejected a ternary between a string and $sformatf, and padded string literals chosen by a ternary | Icarus types a ternary of strings as a bit vector | The benches build such texts with if statements |

## Flow of the self-test logic

| Failure | Cause | Fix |
|---|---|---|
| Detailed placement stopped with DPL-0039 after the tie-cell padding | The padding named the tie cell with `get_lib_cells`, which returns one Liberty cell a corner with two corners loaded, and `set_placement_padding -masters` matched none of them to a master | The master is given by name, and the padding is applied before each legalisation |
| The rst_n bound into clk_div missed by 0.47 ns (slow) and 0.22 ns (fast) | A `set_max_delay` from an input port counts the port's 5 ns input delay, so a 5 ns bound left nothing for the path | The bound is 10 ns, and its comment says that it holds the input delay |
| The flow's usual slow Liberty was not the slowest | At 1.60 V these cells are slower cold, so ss_100C_1v60 showed 0.72 ns of setup slack where ss_n40C_1v60 showed 0.45 ns | The flow repairs at and reports ss_n40C_1v60, which also matches the ss_cold corner |

## Quadrature generator

| Failure | Cause | Fix |
|---|---|---|
| After iq_en rose the divider stayed dead for about 15 ns and took about 35 ns to settle | The clock gates recharged through 40 kohm rebias resistors from a 20 uA divider, and the L = 1 um switch driver took about 30 ns to charge 250 fF of extracted switch gates and wiring | About 10 kohm of rebias, a 90 uA divider and a W = 1, L = 0.15 driver bring I and Q within 0.1 degree of quadrature about 6 ns after the edge |
| bias_n rose by about 31 mV for about 10 ns when iq_en rose | The tail and sink mirrors rest in triode with no drain voltage while off, and give up their gate charge onto bias_n as they enter saturation | No design change. The size note says so, and the benches measure 16 to 24 ns after the edge |
| The current with iq_en low was 1.48 uA at ff_hot against at most 1 uA (`iq_block`, schematic) | Each W = 16 header leaked about 0.6 uA into its output, which the rest pull-down holds low | High-Vt headers and a high-Vt divider switch give 0.16 uA at ff_hot |
| The I and Q swing fell from 0.96 V on the schematic to 0.61 V on the first extracted layout (`iq`, tt) | About 62 fF of wiring on each latch output, with the spines at the far edge and the output stages three rows away | The rows were reordered so that the latch outputs span four rows, and each spine stands beside the rows it serves: 43 fF a node and 0.68 V (`iq`, tt, extracted) |
| The records of code 0 and code 7 were saved under each other's names | The ngspice control language reads `0_200` as a number, both in `if` and in `set` | The loop runs over plain numbers |
| The block bench stopped with "LO edges do not span the I edges" | Its record ended exactly where its window ended, so no LO edge followed the last I edge | Each run goes on 1 ns past its window |

The planted layout fault had to be a slip that the phase-error row sees. A Q spine drawn outside every other spine moved the block's phase error by 0.05 degree, the Q latch output's tracks drawn out to the edge of the block gave 0.89 degree, and metal 1 probe pads of 25, 40 and 80 um on the latch output q_p (up to 56 fF more than on i_p) gave 1.16 to 1.46 degrees. The latch regenerates from both of its nodes, so a load on one of them moves the crossing little. These slips stay inside the 2 degree row, so the design with them still meets it, and they were not kept as faults. A 40 um probe pad on the output lo_q_p, where a source follower drives the mixer load, moves the phase error to 5.1 to 5.3 degrees (`signoff run signoff/rubvco_iqdiv.toml`, 2026-12-25) and is the planted fault. A Q load drawn longer than its I twin is caught by LVS, which compares resistor lengths, and is kept as a second fault.

The extracted generator loads each buffer output with 35.1 fF (20.5 fF on the schematic), about 9.5 fF of it the capacitance that Magic finds between the coupling MIM's plates, against the 30 fF planned for it. The buffer's swing rows hold with it. The layout adds a fixed phase offset of about 0.23 degrees between I and Q, because the Q latch nodes carry 0.6 to 1.5 fF more wiring than the I nodes.

## Real-number model

| Failure | Cause | Fix |
|---|---|---|
| The first bank characterisation read capacitances of 240 to 440 fF in no order of code | `wrdata` with `wr_singlescale` writes one time column and then every vector in the order given, and the fit read the columns as voltage and current pairs | The fit reads each column by its name from the header |
| A waveform fit of a known 0.686 pF capacitor read 0.683 pF | The fit integrated from the first sample inside the window, so a time step of the two cycles was lost | The fit interpolates the signal at the exact window start |
| ngspice wrote no noise files and printed "state.txt: no such variable" | A control variable next to a dot is read as part of the name | The file name takes `{$state}` |
| Icarus would not compile the model (syntax error at the operating-point task) | `solve` is a keyword of SystemVerilog constraints | The task is `operating_point` |
| Icarus stopped with "$fscanf argument 3 is not assignable" | Icarus cannot scan into an element of a dynamic array, nor into variables declared in an unnamed initial block | Each value is scanned into a plain real and copied, and the file variables sit at module level |
| The model's Kvco against vtune was a staircase of seven steps (datasheet plot from the signoff run on commit dfe6c5f) | The bank capacitance was interpolated linearly between tuning points 0.2 V apart, so its slope was constant within each step | The bank curve in vtune is a cubic Hermite curve through the characterised points, with slopes from the neighbouring points, which keeps Kvco continuous and leaves the points themselves unchanged |
| The sensitivity header kept `.param vdd=1.85` and lost the next line | `\s*$` in a multi-line pattern also swallowed the newline | The pattern ends in `[ \t]*$` |
| The model's bias-line term read about -141 dBc/Hz against -127 on the transistors, and -400 at some points | With the well resistance in the bank the amplitudes at tt (0.47 to 0.85 V) fell below the 0.6 V start of the amplitude grids, where the model clamped, so the tail current no longer moved its frequency | The grids start at 0.4 V, and the model carries the amplitude past the grid ends on the end segment. A test at 0.19 V fails if the grid is clamped |
| The model's amplitude read up to 9.2% low (`model`, ss_cold, code 7, vtune 1.4 V) | The bank's conductance was measured at 2.44 GHz and used unchanged at 2.0 to 2.2 GHz, while the bank loses its power in series resistances, whose conductance goes with the square of frequency | The conductance is scaled by (f / 2.44 GHz) squared from a bank_freq_hz row. The worst error is 6.0% at tt, 5.7% at ss_cold and 5.1% at ff_hot (`model`, 2026-12-25) |
| The model bench stopped when the bench harness was split | It copied a fixed list of bench files | It copies each deck with every file that the deck includes, with a test |

The model reads up to 0.58% above the transistor circuit at the corners' own conditions (ff_hot), up to 0.39% away from them, and its amplitude is within 6.1% (`model` bench in `.ci/run` on a clean clone of 23cbc08, 2026-12-25, extracted core, bank and quadrature generator). The first release read up to 0.56% (commit dfe6c5f, extracted core). Each block is characterised with a pure sine at 2.44 GHz, while the oscillator's harmonics flow through the nonlinear capacitances and pull its frequency down a little (the Groszkowski shift), and the loss terms shift it by 0.06 to 0.19%. No correction is fitted, because the parameters must come from the blocks alone.

## Measurement scripts

| Symptom | Cause | Fix |
|---|---|---|
| The test for a band list without 2.45 GHz got figures instead of a failure | Shifting codes 0 to 3 up left code 4 still spanning 2.39 to 2.55 GHz | The test shifts codes 0 to 4 up by 200 MHz and codes 5 to 7 down by 30 MHz, leaving a gap from 2.42 to 2.59 GHz |
| The Leeson test read -122.20 dBc/Hz as the worst point | The code 7, 200 mV point (0.7 V at 2.4 GHz) was worse than the example point | That point now has 0.8 V, and its own value is checked against the formula |
| `top` stopped with "record ends 149.9 ns after en falls, needs 150 ns" after the quadrature step was added | en falls at 180.05 ns, so a 330 ns record is 50 ps short of the 150 ns that the en-low count needs | The record is 332 ns |
| The band-change bench read a start-up of 59.9 ns after en rose, at the very end of its record | `meas ... when diff=level rise=last` finds the last cycle in which the oscillating waveform crosses 90% of the final peak, not when the envelope first gets there | The bench takes the first rising crossing (`rise=1`), which for a growing envelope is the time to 90% of final amplitude |
| `prescaler_op` printed "singular matrix: check node lo_q_p" and "Dynamic gmin stepping failed" before it found its operating point, and its headroom read 172 mV instead of 193 mV (tt) | The bench includes the bias, buffer and prescaler without the macro, and the shared harness had gained the quadrature LO loads, whose input nets then had no DC path | The bench includes only the shared sources, which hold the direct LO load |
