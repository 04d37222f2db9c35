# Design notes

Each design failure met while building rubvco, with its cause and its fix.
Figures come from the schematic (netlists of the xschem cells with junction
areas and the estimated wire loads of spice/rubvco_wires.spice), run with
`signoff sim signoff/rubvco.toml BENCH --corner tt` unless a note says
otherwise.

## Tank and core

| Failure | Cause | Fix |
|---|---|---|
| The accumulation-mode varactors had a Q near 3 at 2.44 GHz and pulled the tank Q far below the coil's 10 | At L = 0.5 um the channel resistance between the gate edge and the well contacts is large | Varactor fingers at L = 0.15 um, many in parallel |
| The pair did not start at code 7 (small-signal loop gain under 1.5 in the `modes` bench) | A pair of W = 24 um has too little gm at 2 mA for the loaded Rp at the low band | Pair widened to W = 64 um (16 fingers); the upper-mode loop gain stays at 0.44 (`modes`, tt) |
| The band union at tt ended at 2.709 GHz (`sweep`, tt, primary MIM 24 x 24 um), short of the 2.76 GHz that leaves room for the kit's MIM corners | The fixed primary capacitance pulled every band down | The primary MIM is 23 x 23 um, which moved the union to 2.162 to 2.790 GHz (`sweep`, tt, 3.5 mA tail) while the upper-mode loop gain stayed at 0.46 (`modes`, tt) |
| The largest primary amplitude was 1.405 V at code 0, vtune 0.2 V (`sweep`, tt), over the 1.3 V of the amplitude window | With a fixed 4 mA tail the amplitude follows Rp, which falls by about half from code 0 to code 7 and again with vtune as the varactors go into accumulation | See the next entry |
| A fixed tail of 3.5 mA gave 1.331 to 0.615 V and one of 3.75 mA gave 1.405 to 0.659 V (`sweep`, tt, with the primary MIM at 23 x 23 um) | The amplitude spread over the codes and tuning ends is 2.16 to 1, and the window of 0.6 to 1.3 V allows 2.17 to 1, so no fixed tail leaves margin at both ends | The band MSB steers 1 mA more from boost units into the pair in codes 4 to 7, on top of 3.25 mA, with the same steering as the enable so that the tail gate does not move |
| With that step the amplitude reached 1.365 V at ff_hot, code 0, vtune 0.2 V (`signoff run`, 2026-12-24, sweep at ff_hot), while ss_cold gave 0.659 V at code 7, vtune 1.4 V | Process and temperature move the amplitude by about 9% each way, and one step leaves a spread of 1.6 to 1 inside each half of the codes | The tail is 2.75 mA, b1 adds 0.5 mA and b2 adds 1.25 mA, so codes 0 and 1 run at 2.75 mA, 2 and 3 at 3.25 mA, 4 and 5 at 4.0 mA, 6 and 7 at 4.5 mA. The amplitude is then 0.693 V (ss_cold) to 1.230 V (ff_hot) (`sweep` at each corner) |

The largest oxide voltage of the sweep, 1.996 V at ff_hot (`sweep`, ff_hot), is the gate-to-source voltage of an on bank switch, whose gate sits at the 1.98 V supply of that corner. It stays under the 2.0 V budget only because the supply does, so any bias above the supply on those gates would break the budget.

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

## Measurement scripts

| Symptom | Cause | Fix |
|---|---|---|
| The test for a band list without 2.45 GHz got figures instead of a failure | Shifting codes 0 to 3 up left code 4 still spanning 2.39 to 2.55 GHz | The test shifts codes 0 to 4 up by 200 MHz and codes 5 to 7 down by 30 MHz, leaving a gap from 2.42 to 2.59 GHz |
| The Leeson test read -122.20 dBc/Hz as the worst point | The code 7, 200 mV point (0.7 V at 2.4 GHz) was worse than the example point | That point now has 0.8 V, and its own value is checked against the formula |
