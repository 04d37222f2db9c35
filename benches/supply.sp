rubvco supply current with en high, en low and ibias removed
* The macro's current is the supply current less the LO load's, which the
* mixer quad draws from vdd into its source. The self-test logic is RTL and
* draws nothing here. Each state is averaged over 40 to 60 ns.
.include ../spice/rubvco.spice
.include macro_harness.spice
.include band_bits.spice
.param vtune_mv=800 code=3 enable=1

Ven en_src 0 {vdd*enable}
Ren en_src en 1k
Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div rubvco
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

.control
set num_threads=1

* core enabled
tran 5p 60n
meas tran supply_high avg i(Vdd) from=40n to=60n
meas tran load_high avg i(Vmix_source) from=40n to=60n
let i_en_high_ma = (-supply_high - load_high)*1e3
let i_lo_load_ma = load_high*1e3
print i_en_high_ma i_lo_load_ma

* core disabled: the tail current is steered to vdd, not switched off
alterparam enable=0
reset
tran 5p 60n
meas tran supply_low avg i(Vdd) from=40n to=60n
meas tran load_low avg i(Vmix_source) from=40n to=60n
let i_en_low_ma = (-supply_low - load_low)*1e3
print i_en_low_ma

* reference current removed, core enabled
alterparam enable=1
alterparam ibias_on=0
reset
tran 5p 60n
meas tran supply_off avg i(Vdd) from=40n to=60n
meas tran load_off avg i(Vmix_source) from=40n to=60n
let i_no_ibias_ma = (-supply_off - load_off)*1e3
print i_no_ibias_ma
.endc
.end
