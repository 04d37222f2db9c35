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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lo_p) v(lo_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(iq_en)

* band ends with the generator on from the start
* Code 0 at 0.2 V is the highest frequency and code 7 at 1.4 V the lowest.
* The loop runs over numbers, because the control language reads a word
* such as 0_200 as a number, in a comparison and in a variable alike.
* The kicked VCO and the divider settle to within 0.2 degrees of their
* final quadrature by 12 ns, and the 14 ns after that hold 14 I cycles at
* 1.03 GHz, the lowest of any corner (code 7 at ss_cold). Each run ends
* 1 ns after its window, so that VCO edges enclose the last I edge.
alterparam iq_on=1
alterparam iq_toggle=1
foreach code_point 0 7
  if $code_point = 0
    alterparam code=0
    alterparam vtune_mv=200
    set vtune_point = 200
  else
    alterparam code=7
    alterparam vtune_mv=1400
    set vtune_point = 1400
  end
  reset
  tran 2p 27n 0 2p
  let lo_p = v(lo_p)
  let lo_n = v(lo_n)
  let lo_i_p = v(lo_i_p)
  let lo_i_n = v(lo_i_n)
  let lo_q_p = v(lo_q_p)
  let lo_q_n = v(lo_q_n)
  let iq_en = v(iq_en)
  wrdata iq_{$code_point}_{$vtune_point}.txt lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n iq_en
  echo "iq point $code_point $vtune_point done"
  destroy all
end

* mid band, generator off until 22 ns, then on
* The VCO frequency is taken over the 10 ns before the edge and over 12 ns
* that start 16 ns after it, once the coupling MIMs have recharged and the
* bias line has recovered from the mirrors leaving triode.
alterparam code=3
alterparam vtune_mv=800
alterparam iq_on=0
alterparam iq_toggle=22n
reset
tran 2p 51n 0 2p
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let lo_i_p = v(lo_i_p)
let lo_i_n = v(lo_i_n)
let lo_q_p = v(lo_q_p)
let lo_q_n = v(lo_q_n)
let iq_en = v(iq_en)
wrdata iq_toggle.txt lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n iq_en
echo "iq toggle run done"
.endc
.end
