rubvco band and tuning sweep
.include ../spice/rubvco.spice
.include macro_harness.spice
.include band_bits.spice
.param vdd=1.8 vtune_mv=200 code=0 kick_normal=1 kick_upper=0

Ven en_src 0 {vdd}
Ren en_src en 1k
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco

* counter clock input
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

* start-up kicks
* The normal kick is a 1 mA, 100 ps pulse into the primary. The upper-mode
* kick drives the primary for 3 ns at the upper-mode peak that an AC run of
* the same point finds, with the current that holds the primary at the
* wanted mode's own amplitude there, then lets go. About 25 cycles and ten
* time constants of that mode pass before release, and the 56 ns after it
* show whether the mode grows or dies.
.param kick_hz=8e9 kick_amp=1m
Ikick_normal xdut.tank_n xdut.tank_p pulse(0 {1m*kick_normal} 0.5n 20p 20p 100p 1)
Bkick_upper xdut.tank_n xdut.tank_p I = {kick_amp*kick_upper}*sin(6.2832*{kick_hz}*(time - 0.5n))*(time > 0.5n)*(time < 3.5n)
Itest xdut.tank_n xdut.tank_p dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach kick 1 2
  if $kick = 1
    set start = diff
    set codes = ( 0 1 2 3 4 5 6 7 )
    set tunes = ( 200 1400 )
    alterparam kick_normal=1
    alterparam kick_upper=0
  else
    set start = upper
    set codes = ( 0 7 )
    set tunes = ( 1400 )
    alterparam kick_normal=0
    alterparam kick_upper=1
  end
  foreach code $codes
    foreach mv $tunes

      * find the upper mode of this point with the core running
      if $kick = 2
        alterparam code=$code
        alterparam vtune_mv=$mv
        reset
        ac lin 401 4.5e9 14.5e9
        let zmag = mag(v(xdut.tank_p) - v(xdut.tank_n))
        let zpeak = vecmax(zmag)
        let at_peak = zmag ge zpeak
        let fpeak = mean(real(frequency)*at_peak)/mean(at_peak)
        if $code = 0
          let amp_target = $amp_0
        else
          let amp_target = $amp_7
        end
        let drive = amp_target/zpeak
        alterparam kick_hz = $&fpeak
        alterparam kick_amp = $&drive
        echo "upper-mode kick code $code vtune $mv at $&fpeak Hz, $&drive A for $&amp_target V"
        destroy all
      end

      alterparam code=$code
      alterparam vtune_mv=$mv
      reset

      * Every point settles within 1% by 16 ns, and the wanted mode takes
      * over from an upper-mode kick in a few tens of nanoseconds, so the
      * last 30 ns of a 60 ns record hold the settled figures.
      tran 5p 60n
      let tank_p = v(xdut.tank_p)
      let tank_n = v(xdut.tank_n)
      let lo_p = v(lo_p)
      let lo_n = v(lo_n)
      let clk_div = v(clk_div)
      let ox_var_p = v(xdut.xtank.sec_p)
      let ox_var_n = v(xdut.xtank.sec_n)
      let ox_pair_gd = v(xdut.tank_p) - v(xdut.tank_n)
      let ox_pair_gs = v(xdut.tank_n) - v(xdut.xtank.xcore.common)
      let ox_switch0_a = v(xdut.xtank.xbank.g0) - v(xdut.xtank.xbank.a0)
      let ox_switch0_c = v(xdut.xtank.xbank.g0) - v(xdut.xtank.xbank.c0)
      let ox_switch1_a = v(xdut.xtank.xbank.g1) - v(xdut.xtank.xbank.a1)
      let ox_switch1_c = v(xdut.xtank.xbank.g1) - v(xdut.xtank.xbank.c1)
      let ox_switch2_a = v(xdut.xtank.xbank.g2) - v(xdut.xtank.xbank.a2)
      let ox_switch2_c = v(xdut.xtank.xbank.g2) - v(xdut.xtank.xbank.c2)
      let sw_a0 = v(xdut.xtank.xbank.a0)
      let sw_c0 = v(xdut.xtank.xbank.c0)
      let sw_a1 = v(xdut.xtank.xbank.a1)
      let sw_c1 = v(xdut.xtank.xbank.c1)
      let sw_a2 = v(xdut.xtank.xbank.a2)
      let sw_c2 = v(xdut.xtank.xbank.c2)

      * keep the wanted mode's amplitude of the upper-mode points
      if $kick = 1
        if $mv = 1400
          let diff_v = v(xdut.tank_p) - v(xdut.tank_n)
          meas tran diff_max max diff_v from=30n to=60n
          meas tran diff_min min diff_v from=30n to=60n
          let amp_now = (diff_max - diff_min)/2
          if $code = 0
            set amp_0 = "$&amp_now"
          end
          if $code = 7
            set amp_7 = "$&amp_now"
          end
        end
      end
      wrdata sweep_{$code}_{$mv}_{$start}.txt tank_p tank_n lo_p lo_n clk_div ox_var_p ox_var_n ox_pair_gd ox_pair_gs ox_switch0_a ox_switch0_c ox_switch1_a ox_switch1_c ox_switch2_a ox_switch2_c sw_a0 sw_c0 sw_a1 sw_c1 sw_a2 sw_c2
      echo "sweep point code $code vtune $mv start $start done"
      destroy all
    end
  end
end
.endc
.end
