rubvco bank differential capacitance and Q at code 7
.include ../build/netlist/rubvco_bank.spice
.include band_bits.spice
.param vdd=1.8 vtune=0.8 code=7

* supply and tuning voltage
Vdd vdd 0 {vdd}
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 1k

* bank with its secondary ports biased at vtune
XRbias_p vtune sec_p 0 sky130_fd_pr__res_high_po W=0.35 L=400
XRbias_n vtune sec_n 0 sky130_fd_pr__res_high_po W=0.35 L=400
Xdut sec_p sec_n b0 b1 b2 vdd 0 rubvco_bank
Itest sec_n sec_p dc 0 ac 1

* The bias resistors load the test current too. A copy of them alone takes
* the same current, and its admittance is taken off the total.
Vfeed feed_src 0 {vtune}
Rfeed feed_src feed 1k
XRfeed_p feed feed_p 0 sky130_fd_pr__res_high_po W=0.35 L=400
XRfeed_n feed feed_n 0 sky130_fd_pr__res_high_po W=0.35 L=400
Ifeed feed_n feed_p dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let ybank = 1/(v(sec_p) - v(sec_n)) - 1/(v(feed_p) - v(feed_n))
let c_code7_pf = 1e12*imag(ybank)/(2*pi*2.44e9)
let q_code7 = imag(ybank)/real(ybank)
echo "c_code7_pf = $&c_code7_pf"
echo "q_code7 = $&q_code7"
.endc
.end
