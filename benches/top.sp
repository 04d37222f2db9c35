rubvco whole macro at mid band with the self-test logic
.include ../spice/rubvco.spice
.include macro_harness.spice
.include logic_harness.spice
.param vdd=1.8 vtune_mv=800 code=3 band_code=3 test_mode=0 short_gate=0 test_start=60n

* core enable, high from the start and low from 180 ns
Ven en_src 0 pwl(0 {vdd} 180n {vdd} 180.05n 0)
Ren en_src en 1k
Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.5n 20p 20p 100p 1)

Xdut vdd 0 ibias vtune en b0 b1 b2 lo_p lo_n clk_div iq_en lo_i_p lo_i_n lo_q_p lo_q_n rubvco

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* direct LO until 80 ns, then the quadrature LO as well
alterparam iq_on=0
alterparam iq_toggle=80n
reset
tran 5p 332n
let tank_p = v(xdut.tank_p)
let tank_n = v(xdut.tank_n)
let clk_div = v(clk_div)
let en = v(en)
let iq_en = v(iq_en)
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let vdd = v(vdd)
let i_supply = -i(Vdd)
wrdata top.txt tank_p tank_n lo_p lo_n clk_div en iq_en vdd i_supply
.endc
.end
