rubvco core negative conductance at code 3
.include ../build/netlist/rubvco_core.spice
.include ../build/netlist/rubvco_bias.spice
.include ../spice/rubvco_coil.spice
.param vdd=1.8

* supply and reference current
Vdd vdd 0 {vdd}
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k

* core enabled at code 3 (b1 high, b2 low)
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb1 b1_src 0 {vdd}
Rb1 b1_src b1 1k
Vb2 b2_src 0 0
Rb2 b2_src b2 1k

* core fed through the primary, tail gate from the mirror
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias
Xcore tank_p tank_n bias_tail en b2 b1 vdd 0 rubvco_core
Xcoil tank_p vdd tank_n sec_p sec_ct sec_n 0 rubvco_coil
Vsec sec_ct 0 0.8
Itest tank_n tank_p dc 0 ac 1

* The coil's own admittance is taken off the total, so a second coil with
* the same bias and test current stands alone beside the first.
Xfeed feed_p vdd feed_n feed_sec_p feed_sec_ct feed_sec_n 0 rubvco_coil
Vfeed_sec feed_sec_ct 0 0.8
Ifeed feed_n feed_p dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let ycore = 1/(v(tank_p) - v(tank_n)) - 1/(v(feed_p) - v(feed_n))
let gm_ms = -1000*real(ycore)
let cdiff_ff = 1e15*imag(ycore)/(2*pi*2.44e9)
echo "gm_ms = $&gm_ms"
echo "cdiff_ff = $&cdiff_ff"
.endc
.end
