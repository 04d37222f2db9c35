* rubvco tank bench harness
*
* The tank with its bias and the buffer, for benches that need no
* prescaler. The prescaler's input network (coupling MIM, rebias resistors
* and an estimated 20 fF of clock-pair gate) stands in for the prescaler,
* and the quadrature generator's input network with iq_en low (its clock
* gates held at vss through the rebias resistors) for the generator.

.include bench_sources.spice
.include band_bits.spice

Xbias ibias bias_tail bias_n vdd 0 rubvco_bias
Xtank tank_p tank_n vtune b0 b1 b2 en bias_tail vdd 0 rubvco_tank
Xbuffer tank_p tank_n lo_p lo_n bias_n vdd 0 rubvco_buffer
XCpre_p lo_p pre_p sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1
XCpre_n lo_n pre_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1
Vpre_bias pre_bias 0 1.1
XRpre_p pre_bias pre_p 0 sky130_fd_pr__res_high_po W=0.35 L=43
XRpre_n pre_bias pre_n 0 sky130_fd_pr__res_high_po W=0.35 L=43
Cpre_p pre_p 0 20f
Cpre_n pre_n 0 20f

* quadrature generator input with iq_en low
XCiq_p lo_p iq_clk_p sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCiq_n lo_n iq_clk_n sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XRiq_p iq_clk_p 0 0 sky130_fd_pr__res_high_po W=0.35 L=43
XRiq_n iq_clk_n 0 0 sky130_fd_pr__res_high_po W=0.35 L=43
Ciq_p iq_clk_p 0 20f
Ciq_n iq_clk_n 0 20f
