rubvco whole macro in test mode with the short gate
* The core starts at 0 and the tester raises test_mode at 100 ns, between two
* ref_clk rising edges, once the tank has settled (within 15 ns at every
* corner in `startup`). The sequencer then steps codes 0, 1, 2 and 3 with
* 8-cycle gates; word 3 (mid band) is shifted out by 2.41 us. post/selftest.py counts the clk_div rising edges inside each
* retimed gate from the transistor waveform and compares them with the words.
.include ../spice/rubvco.spice
.include macro_harness.spice
.include logic_harness.spice
.param vdd=1.8 vtune_mv=800 code=3 band_code=3 test_mode=1 short_gate=1 test_start=100n

* core enable, high from the start through 1 kohm
Ven en_src 0 {vdd}
Ren en_src en 1k
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ref_clk clk_div gate_retimed scan_out scan_valid
tran 5p 2.45u
let ref_clk = v(ref_clk)
let clk_div = v(clk_div)
let gate_retimed = v(gate_retimed)
let scan_out = v(scan_out)
let scan_valid = v(scan_valid)
wrdata selftest.txt ref_clk clk_div gate_retimed scan_out scan_valid
.endc
.end
