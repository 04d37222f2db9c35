# Self-test logic

## Design

rubvco_selftest (rtl/rubvco_selftest.sv) measures the VCO in every band code. In test mode a sequencer clocked by ref_clk steps the codes 0 to 7 on band[2:0]. For each code it opens a counting gate, counts clk_div rising edges in the clk_div domain, and shifts the 12-bit count out on scan_out. In normal mode band[2:0] follows band_in[2:0] through a combinational multiplexer, and scan_valid, done and pass are low.

The gate is retimed into clk_div by two flops, and gate_retimed is the second one. The counter increments on every clk_div rising edge at which gate_retimed was high before the edge, and it saturates at 4095. The counter clear is asserted asynchronously from the ref_clk domain and released by a two-flop synchroniser in the clk_div domain, so a band with a dead VCO reads 0 and not the count of the band before. The count is taken into the ref_clk domain without a synchroniser, because by then the gate has been low for 4 ref_clk cycles and the counter is static.

test_mode and short_gate are sampled directly by ref_clk flops. You must change them away from ref_clk rising edges. short_gate is latched on the first ref_clk edge of a test, so a later change has no effect until test_mode falls and rises again. When test_mode falls, scan_valid and done clear on the next ref_clk rising edge.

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

The pass rules are not in this revision, and pass is held low while limit_high and limit_low are unused. They can be added at the count strobe (take_count), where the count and its code are both available. A register holding the previous count and a few flags is enough to judge them on the fly, and the judgment must use the long gate only (short_latched low).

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

Run `make test-rtl`. It lints both modules with `verilator --lint-only -Wall` and runs tests/selftest_smoke_tb.sv in Icarus. The testbench checks the normal-mode multiplexer, then runs a short-gate test, a long-gate test and a short-gate test with the VCO dead in code 5. clk_div runs at 101.7 + 5.3 k MHz in code k. For every word it checks that the word equals the clk_div rising edges that the testbench counted inside gate_retimed, that it lies within one count of the ideal value, that every gate opens at its planned cycle and lasts G cycles although short_gate is flipped during the test, that scan_valid lasts 12 cycles, and that done holds until test_mode falls. The last line is `147 passed, 0 failed`.

A co-simulation deck with a 40 MHz ref_clk and a 151.5 MHz clk_div from pulse sources ran the whole short-gate test (4.6 us) in 3.5 s on one thread. All 8 scanned words (30 or 31) equal the clk_div rising edges inside gate_retimed, and each gate window carries its own code.

The smoke test cannot tell a counter enabled by the first retiming flop from one enabled by gate_retimed, because both see windows of the same length. Reset in mid-test is not tested yet.

The design failures met while building this part are in doc/design_notes.md.
