rubvco oxide voltage with vtune railed
.include ../spice/rubvco.spice
.include macro_harness.spice
.include band_bits.spice
.param vtune_mv=0 code=0

Ven en_src 0 {vdd}
Ren en_src en 1k
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

* A charge pump railed at ground or at vdd holds vtune there through the
* loop filter. The oxide is read over 30 to 50 ns, once the amplitude has
* settled, as the largest magnitude across each oxide in the tank.
.control
set num_threads=1
foreach rail_high 0 1
  if $rail_high = 1
    set rail = high
  else
    set rail = low
  end
  foreach code 0 7
    alterparam code=$code
    alterparam vtune_mv=0
    if $rail_high = 1
      reset
      op
      let rail_mv = v(vdd)*1000
      alterparam vtune_mv=$&rail_mv
      destroy all
    end
    reset
    tran 5p 50n
    let ox_var_p = abs(v(xdut.xtank.sec_p))
    let ox_var_n = abs(v(xdut.xtank.sec_n))
    let ox_pair_gd = abs(v(xdut.tank_p) - v(xdut.tank_n))
    let ox_pair_gs = abs(v(xdut.tank_n) - v(xdut.xtank.xcore.common))
    let ox_switch0 = abs(v(xdut.xtank.xbank.g0) - v(xdut.xtank.xbank.a0))
    let ox_switch1 = abs(v(xdut.xtank.xbank.g1) - v(xdut.xtank.xbank.a1))
    let ox_switch2 = abs(v(xdut.xtank.xbank.g2) - v(xdut.xtank.xbank.a2))
    let ox_switch0c = abs(v(xdut.xtank.xbank.g0) - v(xdut.xtank.xbank.c0))
    let ox_switch1c = abs(v(xdut.xtank.xbank.g1) - v(xdut.xtank.xbank.c1))
    let ox_switch2c = abs(v(xdut.xtank.xbank.g2) - v(xdut.xtank.xbank.c2))
    meas tran var_p max ox_var_p from=30n to=50n
    meas tran var_n max ox_var_n from=30n to=50n
    meas tran pair_gd max ox_pair_gd from=30n to=50n
    meas tran pair_gs max ox_pair_gs from=30n to=50n
    meas tran sw0 max ox_switch0 from=30n to=50n
    meas tran sw1 max ox_switch1 from=30n to=50n
    meas tran sw2 max ox_switch2 from=30n to=50n
    meas tran sw0c max ox_switch0c from=30n to=50n
    meas tran sw1c max ox_switch1c from=30n to=50n
    meas tran sw2c max ox_switch2c from=30n to=50n
    let varactor = max(var_p, var_n)
    let pair = max(pair_gd, pair_gs)
    let switch = max(max(max(sw0, sw1), max(sw2, sw0c)), max(sw1c, sw2c))
    echo "oxide_varactor_{$rail}_{$code}_v = $&varactor"
    echo "oxide_pair_{$rail}_{$code}_v = $&pair"
    echo "oxide_switch_{$rail}_{$code}_v = $&switch"
    destroy all
  end
end
.endc
.end
