rubvco quadrature LO at the band ends and with iq_en toggling
.include ../spice/rubvco.spice
.include macro_harness.spice
.include band_bits.spice
.param vdd=1.8 vtune_mv=200 code=0

Ven en_src 0 {vdd}
Ren en_src en 1k
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco

* counter clock input
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

* off-state copy of the generator on its own supply
* The macro's generator shares vdd with the core, so its leakage is read
* from a second instance with iq_en held low, its own bias block and its
* own LO drive through the buffer's output impedance of about 200 ohm.
Vdd_off vdd_off 0 {vdd}
Iref_off vdd ibias_off_src 100u
Rref_off ibias_off_src ibias_off 1k
Xbias_off ibias_off bias_tail_off bias_n_off vdd 0 rubvco_bias
Vlo_off_p lo_off_src_p 0 dc 1.0 sin(1.0 0.4 2.44e9)
Vlo_off_n lo_off_src_n 0 dc 1.0 sin(1.0 -0.4 2.44e9)
Rlo_off_p lo_off_src_p lo_off_p 200
Rlo_off_n lo_off_src_n lo_off_n 200
Riq_off iq_off 0 1k
Xiq_off lo_off_p lo_off_n iq_off off_i_p off_i_n off_q_p off_q_n bias_n_off vdd_off 0 rubvco_iqdiv
Xload_off_i off_i_p off_i_n mix_gate mix_drain mix_source rubvco_lo_load
Xload_off_q off_q_p off_q_n mix_gate mix_drain mix_source rubvco_lo_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lo_p) v(lo_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(iq_en) i(Vdd_off)

* band ends with the generator on from the start
* Code 0 at 0.2 V is the highest frequency and code 7 at 1.4 V the lowest.
* The VCO settles within 30 ns of the kick, and 22 ns more hold at least
* 23 output cycles at the lowest frequency of any corner.
alterparam iq_on=1
alterparam iq_toggle=1
foreach point 0_200 7_1400
  if $point = 0_200
    alterparam code=0
    alterparam vtune_mv=200
  else
    alterparam code=7
    alterparam vtune_mv=1400
  end
  reset
  tran 2p 52n 0 2p
  let lo_p = v(lo_p)
  let lo_n = v(lo_n)
  let lo_i_p = v(lo_i_p)
  let lo_i_n = v(lo_i_n)
  let lo_q_p = v(lo_q_p)
  let lo_q_n = v(lo_q_n)
  let iq_en = v(iq_en)
  let i_off = -i(Vdd_off)
  wrdata iq_{$point}.txt lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n iq_en i_off
  echo "iq point $point done"
  destroy all
end

* mid band, generator off until 50 ns, then on
alterparam code=3
alterparam vtune_mv=800
alterparam iq_on=0
alterparam iq_toggle=50n
reset
tran 2p 96n 0 2p
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let lo_i_p = v(lo_i_p)
let lo_i_n = v(lo_i_n)
let lo_q_p = v(lo_q_p)
let lo_q_n = v(lo_q_n)
let iq_en = v(iq_en)
let i_off = -i(Vdd_off)
wrdata iq_toggle.txt lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n iq_en i_off
echo "iq toggle run done"
.endc
.end
