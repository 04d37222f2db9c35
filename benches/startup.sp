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
foreach code 0 7
  alterparam code=$code
  reset
  tran 5p 1500n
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
