rubvco supply current and power in each state
* The LO loads draw from the mixer's own supplies, so the supply source
* carries the macro alone. The self-test logic is RTL and draws nothing
* here. Each state is averaged over 40 to 60 ns.
.include ../spice/rubvco.spice
.include macro_harness.spice
.include band_bits.spice
.param vtune_mv=800 code=7 enable=1

Ven en_src 0 {vdd*enable}
Ren en_src en 1k
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

.control
set num_threads=1

* code 7, the largest tail current, in each LO mode
foreach iq 0 1
  alterparam iq_on=$iq
  reset
  tran 5p 60n
  meas tran supply avg i(Vdd) from=40n to=60n
  let current_ma = -supply*1e3
  let power_mw = -supply*v(vdd)[0]*1e3
  echo "current_code7_iq{$iq}_ma = $&current_ma"
  echo "power_code7_iq{$iq}_mw = $&power_mw"
  destroy all
end
alterparam iq_on=0

* core disabled at code 3: the tail current is steered to vdd, not switched off
alterparam code=3
alterparam enable=0
reset
tran 5p 60n
meas tran supply avg i(Vdd) from=40n to=60n
let current_en_low_ma = -supply*1e3
echo "current_en_low_ma = $&current_en_low_ma"
destroy all

* reference current removed, core enabled
alterparam enable=1
alterparam ibias_on=0
reset
tran 5p 60n
meas tran supply avg i(Vdd) from=40n to=60n
let current_no_ibias_ma = -supply*1e3
echo "current_no_ibias_ma = $&current_no_ibias_ma"
.endc
.end
