* rubvco self-test logic in co-simulation
*
* The self-test logic runs in Verilator through d_cosim. Its inputs pass
* through kit clock buffers that load the macro's clk_div and the tester's
* ref_clk as the logic's own input cells would, and its band outputs drive
* the macro through kit buffers from a logic supply of their own, so that
* Vdd carries the macro and its reference current only.

* logic supply
Vdd_logic vdd_logic 0 {vdd}

* tester reference clock, 40 MHz through 50 ohm with 0.5 ns edges
Vref_clk ref_clk_src 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n)
Rref_clk ref_clk_src ref_clk 50

* tester control pins through 1 kohm
Vrst_n rst_n_src 0 pwl(0 0 20n 0 20.5n {vdd})
Rrst_n rst_n_src rst_n 1k
Vtest_mode test_mode_src 0 pwl(0 0 {test_start} 0 {test_start + 0.5n} {vdd*test_mode})
Rtest_mode test_mode_src test_mode 1k
Vshort_gate short_gate_src 0 {vdd*short_gate}
Rshort_gate short_gate_src short_gate 1k
Vband_in0 band_in0 0 {vdd*(band_code - 2*floor(band_code/2))}
Vband_in1 band_in1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband_in2 band_in2 0 {vdd*floor(band_code/4)}
Vzero zero 0 0

* input cells
Xclk_div_cell clk_div 0 0 vdd_logic vdd_logic clk_div_logic sky130_fd_sc_hd__clkbuf_2
Xref_clk_cell ref_clk 0 0 vdd_logic vdd_logic ref_clk_logic sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f

* analog to digital
Ato_digital [ref_clk_logic clk_div_logic rst_n test_mode short_gate band_in2 band_in1 band_in0 zero]
+ [d_ref_clk d_clk_div d_rst_n d_test_mode d_short_gate d_band_in2 d_band_in1 d_band_in0 d_zero] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* self-test logic
Aselftest [d_ref_clk d_clk_div d_rst_n d_test_mode d_short_gate d_band_in2 d_band_in1 d_band_in0
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+ [d_band2 d_band1 d_band0 d_scan_out d_scan_valid d_pass d_done d_gate_retimed] selftest
.model selftest d_cosim simulation="$ROOT/build/cosim/rubvco_selftest_cosim.so" delay=10p

* digital to analog at the logic's output cells
Ato_analog [d_band2 d_band1 d_band0 d_scan_out d_scan_valid d_pass d_done d_gate_retimed]
+ [band2_cell band1_cell band0_cell scan_out scan_valid pass done gate_retimed] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output cells driving the band bits
Xband0_cell band0_cell 0 0 vdd_logic vdd_logic b0 sky130_fd_sc_hd__buf_2
Xband1_cell band1_cell 0 0 vdd_logic vdd_logic b1 sky130_fd_sc_hd__buf_2
Xband2_cell band2_cell 0 0 vdd_logic vdd_logic b2 sky130_fd_sc_hd__buf_2
