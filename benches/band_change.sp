rubvco band change from code 3 to code 4
.include ../spice/rubvco.spice
.include macro_harness.spice
.param vtune_mv=800 en_low=0

* band bits through a logic output impedance, code 3 then code 4 at 40 ns
Vb0 b0_src 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Vb1 b1_src 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Vb2 b2_src 0 pwl(0 0 40n 0 40.05n {vdd})
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k

* enable high throughout, or low across the band change and high at 60 ns
Ven en_src 0 pwl(0 {vdd*(1 - en_low)} 60n {vdd*(1 - en_low)} 60.05n {vdd})
Ren en_src en 1k

* start-up imbalances: a kick at the start, 1 mV on the primary at 60 ns
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)
Iimbalance xdut.tank_n xdut.tank_p pulse(0 12u 60n 10p 10p 100p 1)

Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

* The first run changes the band while the core runs, and the second while
* en is low, then enables the core at 60 ns. Each prints the amplitude
* before the change, its least value over the 10 ns after the change, the
* amplitude at the end, the tail gate step and the time after 60 ns at which
* the tank first swings to 90% of its final amplitude.
.control
set num_threads=1
foreach low 0 1
  alterparam en_low=$low
  reset
  tran 5p 100n
  let diff = v(xdut.tank_p) - v(xdut.tank_n)
  let gate = v(xdut.bias_tail)
  meas tran before_max max diff from=30n to=40n
  meas tran after_max max diff from=85n to=100n
  meas tran gate_before avg gate from=30n to=40n
  meas tran gate_after avg gate from=85n to=100n
  let gate_step_mv = (gate_after - gate_before)*1000
  echo "band_change_{$low}_gate_step_mv = $&gate_step_mv"
  echo "band_change_{$low}_amp_end_v = $&after_max"
  if $low = 0
    meas tran dip_max max diff from=41n to=51n
    meas tran dip_min min diff from=41n to=51n
    let dip = (dip_max - dip_min)/2
    let change_pct = 100*(after_max/before_max - 1)
    echo "band_change_0_amp_before_v = $&before_max"
    echo "band_change_0_amp_least_after_v = $&dip"
    echo "band_change_0_amp_change_pct = $&change_pct"
  else
    let level = 0.9*after_max
    meas tran settle when diff=level rise=1 from=60n to=100n
    let settle_ns = (settle - 60e-9)*1e9
    echo "band_change_1_startup_ns = $&settle_ns"
  end
  destroy all
end
.endc
.end
