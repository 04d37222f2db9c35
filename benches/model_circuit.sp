rubvco model comparison, transistor circuit
* The macro as in the sweep (extracted core and bank, the other blocks
* schematic, LO and clk_div loads) at the band codes and tuning voltages
* that the model is compared at, started by a 1 mA kick. Frequency and
* amplitude are taken over the last half of each record (15 to 30 ns). At tt,
* against 20 to 40 ns, that moved every frequency by 20 ppm at most and every
* amplitude by 0.05% at most.
.include header.spice
.include netlist.spice
.include levels.spice
.include kit_cells.spice
.include macro_harness.spice
.include band_bits.spice
.param vtune_mv=800 code=3

Ven en_src 0 {vdd}
Ren en_src en 1k
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco

* counter clock input
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Away from the corner's own supply and temperature (mid_only set) the
* model is compared at mid band alone.
if $?mid_only
  set codes = ( 3 )
  set tunes = ( 800 )
else
  set codes = ( 0 3 7 )
  set tunes = ( 200 800 1400 )
end
foreach code $codes
  foreach mv $tunes
    alterparam code=$code
    alterparam vtune_mv=$mv
    reset
    tran 5p 30n
    let tank_p = v(xdut.tank_p)
    let tank_n = v(xdut.tank_n)
    wrdata model_circuit_{$code}_{$mv}.txt tank_p tank_n
    echo "model comparison point code $code vtune $mv mV done"
    destroy all
  end
end
quit
.endc
.end
