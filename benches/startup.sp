rubvco start-up from core enable
.include ../spice/rubvco_tank.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.include macro_harness_tank.spice
.param vdd=1.8 vtune_mv=800 code=0

* enable edge at 5 ns through the logic output impedance
Ven en_src 0 pwl(0 0 5n 0 5.05n {vdd})
Ren en_src en 1k

* 1 mV initial imbalance on the primary at the enable edge
Iimbalance tank_n tank_p pulse(0 12u 5n 10p 10p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* start from the operating point with en low
* The operating point settles the bias filter, and en only steers the tail
* current between the pair and its dummy branch. The record runs 45 ns past
* the start-up limit, so a start-up inside the limit is measured and the post
* script can check that the last tenth holds the amplitude of the tenth
* before. At tt the enable edge pulls the tail gate down by 2.5 to 3.6 mV,
* and it is still 2 to 3 mV low at the end of the record, because the filter
* gives it back with its 1.6 us time constant. That is about 3% of tail
* current, so the final amplitude lies a few percent under the fully settled
* one. A final amplitude 5% higher moved the 90% point by 1.1 ns at most,
* against a 200 ns limit.
foreach code 0 7
  alterparam code=$code
  reset
  tran 5p 250n
  let tank_p = v(tank_p)
  let tank_n = v(tank_n)
  let en = v(en)
  let bias_tail = v(bias_tail)
  wrdata startup_{$code}.txt tank_p tank_n en bias_tail
  echo "start-up code $code done"
  destroy all
end
.endc
.end
