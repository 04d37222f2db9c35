# Self-test logic

## Design

rubvco_selftest (rtl/rubvco_selftest.sv) measures the VCO in every band code. In test mode a sequencer clocked by ref_clk steps the codes 0 to 7 on band[2:0]. For each code it opens a counting gate, counts clk_div rising edges in the clk_div domain, and shifts the 12-bit count out on scan_out. In normal mode band[2:0] follows band_in[2:0] through a combinational multiplexer, and scan_valid, done and pass are low.

The gate is retimed into clk_div by two flops, and gate_retimed is the second one. The counter increments on every clk_div rising edge at which gate_retimed was high before the edge, and it saturates at 4095. The counter clear is asserted asynchronously from the ref_clk domain and released by a two-flop synchroniser in the clk_div domain, so a band with a dead VCO reads 0 and not the count of the band before. The count is taken into the ref_clk domain without a synchroniser, because by then the gate has been low for 4 ref_clk cycles and the counter is static.

test_mode and short_gate are sampled directly by ref_clk flops. You must change them away from ref_clk rising edges. short_gate is latched on the first ref_clk edge of a test, so a later change has no effect until test_mode falls and rises again. When test_mode falls, scan_valid, done and pass clear on the next ref_clk rising edge.

## Sequence timing

Times are in ref_clk cycles (25 ns at 40 MHz) after E0, the first ref_clk rising edge at which test_mode is high. G is the gate length, 8 cycles with short_gate and 256 without, and one band takes G + 12 cycles. Code k starts at B = k (G + 12).

| Event | Cycle |
|-------|-------|
| band[2:0] driven to k | B (code 0 as soon as test_mode rises) |
| counter clear asserted | B + 1 to B + 4 |
| gate opens | B + 8 |
| gate closes | B + 8 + G |
| count taken, next code driven | B + 12 + G |
| scan_valid high (word k) | B + 12 + G to B + 24 + G |
| done rises | 8 (G + 12) + 13 |

gate_retimed follows each gate edge by one to two clk_div periods. With the short gate, code 3 is driven at cycle 60 (1.5 us), its gate is open from cycle 68 to cycle 76 (1.7 to 1.9 us), and its word is shifted out from cycle 80 to cycle 92. done rises at cycle 173 (4.325 us) with the short gate and at cycle 2157 (53.9 us) with the long gate.

## Scan protocol

scan_out and scan_valid change on ref_clk rising edges. Sample scan_out on ref_clk falling edges while scan_valid is high. Each word is 12 bits, MSB first, and scan_valid is high for exactly 12 cycles per word. The k-th word is the count of the k-th gate window, which belongs to code k.

## Pass flag

pass is judged only on a long-gate test (short_latched low). It needs all of the following:

| Rule | Condition |
|------|-----------|
| Strict fall | count(k) < count(k - 1) for k = 1 to 7 |
| High band | count(0) >= limit_high |
| Low band | count(7) <= limit_low |
| Window | 640 <= count(k) <= 1440 for every k |

The window is 1.6 to 3.6 GHz with the long gate and does not depend on the limits, so a dead band (count 0) or a band in the upper mode (count near 3360 at 8.4 GHz) cannot pass however wide you set the limits. With the strict fall rule in place, the window decides only at codes 0 and 7.

The specification names the first three rules. The window is the project's own rule, added beyond them, and a part that meets the specification's three can still fail on it only with a count outside 1.6 to 3.6 GHz.

A count is the number of retimed clk_div rising edges inside a gate, so the same frequency can read one count apart from one test to the next, depending on where the first edge falls against the gate. A count within one of limit_high, limit_low or a window edge can therefore read either side of it. Leave at least one count (2.5 MHz) between a limit and the frequency that your PLL needs.

Each count is judged at take_count, on the edge that loads it into the scan register. The logic keeps the previous count and one flag that stays high as long as every count so far has met its rules (rules_met). pass is set from that flag together with done, so pass rises on the same ref_clk edge as done and holds until test_mode falls. With the short gate, pass stays low while done and the scan words behave as usual. Reset clears pass at once. The limits are read only at take_count of codes 0 and 7, but you should hold them static for the whole test.

## Co-simulation

rubvco_selftest_cosim (rtl/rubvco_selftest_cosim.sv) carries every pin in one 32-bit input vector and one 8-bit output vector, because vlnggen does not keep the source port order. The bit map is in the wrapper. The first node of a d_cosim port list is the MSB of the vector, so the nodes are listed in the order ref_clk, clk_div, rst_n, test_mode, short_gate, band_in[2:0], limit_high[11:0], limit_low[11:0] for the input and band[2:0], scan_out, scan_valid, pass, done, gate_retimed for the output.

Build the library with `make cosim`, which writes build/cosim/rubvco_selftest_cosim.so. An instance and its bridges look like this:

```spice
ain [ref_clk clk_div rst_n test_mode short_gate zero] [d_ref d_div d_rst d_test d_short d_zero] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

aselftest [d_ref d_div d_rst d_test d_short d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero]
+ [d_band2 d_band1 d_band0 d_scan_out d_scan_valid d_pass d_done d_gate_retimed] selftest
.model selftest d_cosim simulation="./rubvco_selftest_cosim.so" delay=10p

aout [d_band2 d_band1 d_band0 d_scan_out d_scan_valid d_pass d_done d_gate_retimed]
+ [band2 band1 band0 scan_out scan_valid pass done gate_retimed] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=20p t_fall=20p
```

The path in `simulation` is taken from the directory in which ngspice runs. Every bridge and the d_cosim model default to a 1 ns delay, so set the delays explicitly as above.

## Verification

Run `make test-rtl`. It lints both modules with `verilator --lint-only -Wall`, runs tests/selftest_smoke_tb.sv in Icarus and then the reset test. The smoke testbench checks the normal-mode multiplexer, then runs a short-gate test, a long-gate test and a short-gate test with the VCO dead in code 5. clk_div runs at 101.7 + 5.3 k MHz in code k. For every word it checks that the word equals the clk_div rising edges that the testbench counted inside gate_retimed, that it lies within one count of the ideal value, that every gate opens at its planned cycle and lasts G cycles although short_gate is flipped during the test, that scan_valid lasts 12 cycles, and that done holds until test_mode falls. Its counts rise with code, so pass stays low. The last line is `147 passed, 0 failed`.

A co-simulation deck with a 40 MHz ref_clk and a 151.5 MHz clk_div from pulse sources ran the whole short-gate test (4.6 us) in 3.5 s on one thread. All 8 scanned words (30 or 31) equal the clk_div rising edges inside gate_retimed, and each gate window carries its own code. The co-simulation harness (benches/logic_harness.spice) ties both limits to 0, so pass stays low in the top and selftest benches.

### Logic bench

The logic bench (tests/logic/logic_bench.sv) runs rubvco_selftest around the real-number model rtl/rubvco_model.sv in Icarus. The model's clk_div drives the logic, the logic's band drives the model, and ref_clk runs at 40 MHz. Run it with `bash benches/logic.sh`, which also runs the reset test and prints the figures `failures` and `unknown_outputs`. It works in $SIGNOFF_DIR, or in build/logic when you run it by hand. It is the command bench `logic` of the sign-off rows logic_bench and logic_reset.

The bench records the time of every ref_clk rising edge from E0 on and of every clk_div rising edge it feeds. From these alone it computes each expected count. The gate of code k opens on edge E(B + 8) and closes on edge E(B + 8 + G). The counter holds the clk_div rising edges in the interval after the opening edge up to and including the closing edge, capped at 4095. The two retiming flops delay both ends of the window by the same two clk_div edges, so the count is the same as that of the unretimed gate. The bench then applies the pass rules to its own counts and checks every sample of band, scan_valid, scan_out, done and pass at every ref_clk falling edge against the planned sequence. Each scan word must equal its count, done must rise on cycle 8 (G + 12) + 13, and pass must equal the expected value from that cycle on and be low before it.

A clk_div edge in the same time step as a gate edge would make the expected count depend on the simulator's event order. The ref_clk edges are placed 0.5 ps off the 1 ps grid on which the model and the tester pins move, so this cannot happen with the model, and the bench fails a run in which it does. An edge a few picoseconds from a gate edge still gives a defined count, because the RTL has no setup window. The bench prints the closest clk_div edge to any gate edge for each run.

The model cases restart the model before each run by dropping en just after a falling clk_div edge and raising it at a fixed ref_clk phase with code 0 selected. Runs that follow a restart see the same clk_div edges, so the limit cases can place a limit on a count that the nominal run measured. The bench checks that their counts equal the nominal run's. Where a case needs counts that the model cannot give, the bench feeds the logic from its own clock source. That source restarts its phase at every band change so that the rising edges sit half a period inside both gate edges, and each code reads exactly the count asked for. The bench still computes every expected count from the edges that it fed, and it checks that they equal the counts asked for.

| Case | Clock | limit_high, limit_low | Expected pass |
|------|-------|-----------------------|---------------|
| Nominal part | model | 8 counts inside the estimates from f_vco at codes 0 and 7 | 1 |
| Counts at both limits, then reset | model | count 0, count 7 | 1 |
| Code 0 one count under limit_high | model | count 0 + 1, count 7 | 0 |
| Code 7 one count over limit_low | model | count 0, count 7 - 1 | 0 |
| Short gate | model | 0, 4095 | 0 |
| test_mode dropped at code 4 and raised again | model | nominal | 1 (restarted run) |
| Reset at code 5 with test_mode held high | model | nominal | 1 (restarted run) |
| Nominal counts 1090 to 873, steps of 31 | own | 1050, 900 | 1 |
| Short gate with those counts in 200 ns | own | 1050, 900 | 0 |
| Dead band at code 0 | own | 0, 4095 | 0 |
| Dead band at code 3 | own | 1050, 900 | 0 |
| Dead band at code 7 | own | 1050, 900 | 0 |
| Code 0 in the upper mode (count 3360, 8.4 GHz) | own | 1050, 900 | 0 |
| Codes 3 and 4 out of order | own | 1050, 900 | 0 |
| Equal counts at codes 0 and 1 | own | 1050, 900 | 0 |
| Equal counts at codes 6 and 7 | own | 1050, 904 | 0 |
| One count between codes 3 and 4 | own | 1050, 900 | 1 |
| Counts at both window edges (1440 to 640) | own | 1440, 640 | 1 |
| Code 0 one count over the window (1441) | own | 1400, 700 | 0 |
| Code 7 one count under the window (639) | own | 1300, 700 | 0 |
| clk_div at 700 MHz down to 250 MHz | own | 0, 4095 | 0 |

In the dead-band cases the dead code reads 0. In the last case code 0 saturates at 4095 and codes 1 to 7 read 2560 to 1600. Codes 0 and 7 meet the limits in every case on the bench's own clock, so the limit rules never fail those parts. For example, with equal counts at codes 6 and 7 the count of code 7 (904) meets limit_low, so only the strict fall can fail it. The mode-drop and reset cases also check the words taken before the interruption and that done, pass and scan_valid clear.

### Reset test

The reset test (tests/logic/selftest_reset_test.sv) holds rst_n low from time 0 and releases it at 200.3 ns in four instances of rubvco_selftest. In two of them clk_div runs at 152.9 MHz, in the others it is held low or held high for the whole run. test_mode is high during reset in two instances and rises 500 ns after the release in the others, and each instance runs one whole sequence (two with the short gate and two with the long gate). From the release on, every change of band, scan_out, scan_valid, pass, done and gate_retimed and every ref_clk falling edge is checked for x and z. The test prints the number of outputs that were ever unknown, summed over the instances, and fails if a sequence did not finish.

rst_n is driven from an initial block and not from its declaration. A value given in the declaration makes no event at time 0, so the asynchronous resets would never see rst_n fall, and with clk_div held still gate_retimed would stay unknown.

### Results

These figures are from the RTL around the model (rtl/rubvco_model.sv with tests/cases/rubvco_model_tt.params), from `bash benches/logic.sh` run by hand on 2026-12-25. The same figures came out of `signoff sim` on bench `logic` at tt.

| Figure | Value |
|--------|-------|
| failures (21 cases, 495 checks) | 0 |
| unknown_outputs (4 instances, 6 outputs each) | 0 |
| Counts of the model at typical, codes 0 to 7 | 1070, 1040, 1008, 982, 955, 933, 910, 891 |
| Short-gate words of the model, codes 0 to 7 | 33, 33, 32, 31, 30, 29, 29, 28 |
| Closest clk_div edge to a gate edge, model runs | 50.5 ps |
| CPU time of both simulations | 3.0 s |

Every case gave the pass value in the table above. With tests/faults/nonstrict_fall.patch applied to a copy of the tree, which lets a count equal to the one before pass, the bench reports failures = 2, from the two cases with equal counts.

The smoke test and the logic bench cannot tell a counter enabled by the first retiming flop from one enabled by gate_retimed, because both see windows of the same length.

The design failures met while building this part are in doc/design_notes.md.
