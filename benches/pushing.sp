rubvco supply pushing at mid band
.include ../spice/rubvco_tank.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.include macro_harness_tank.spice
.param vdd=1.8 vtune_mv=800 code=3

Ven en_src 0 {vdd}
Ren en_src en 1k
Ikick tank_n tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach step -0.05 0.05
  alterparam supply_step=$step
  reset
  tran 5p 60n
  let tank_p = v(tank_p)
  let tank_n = v(tank_n)
  let millivolts = floor(1000*v(vdd)[0] + 0.5)
  set supply_mv = $&millivolts
  wrdata push_{$supply_mv}.txt tank_p tank_n
  echo "pushing at $supply_mv mV done"
  destroy all
end
.endc
.end
