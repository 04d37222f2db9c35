rubvco tank symmetry: capacitance to ground of both halves of the primary and the secondary
.include ../build/netlist/rubvco_core.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_bank.spice
.include band_bits.spice
.param vdd=1.8 vtune=0.8 code=0

* supply, reference current and enable
Vdd vdd 0 {vdd}
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias

* Each pair of nodes is driven in common mode through equal 1 ohm feeds,
* so the capacitor between them carries no current and each feed reads
* that node's capacitance to ground alone.
Vtank tank_src 0 {vdd} ac 1
Rtank_p tank_src tank_p 1
Rtank_n tank_src tank_n 1
Xcore tank_p tank_n bias_tail en b2 b1 vdd 0 rubvco_core

Vsec sec_src 0 {vtune} ac 1
Rsec_p sec_src sec_p 1
Rsec_n sec_src sec_n 1
Xbank sec_p sec_n b0 b1 b2 vdd 0 rubvco_bank

.control
set num_threads=1
foreach code 0 7
  alterparam code=$code
  reset
  ac lin 1 2.44e9 2.44e9
  let omega = 2*pi*2.44e9
  let c_tank_p = 1e15*imag((v(tank_src) - v(tank_p))/v(tank_p))/omega
  let c_tank_n = 1e15*imag((v(tank_src) - v(tank_n))/v(tank_n))/omega
  let c_sec_p = 1e15*imag((v(sec_src) - v(sec_p))/v(sec_p))/omega
  let c_sec_n = 1e15*imag((v(sec_src) - v(sec_n))/v(sec_n))/omega
  echo "symmetry_ff code $code tank_p $&c_tank_p tank_n $&c_tank_n sec_p $&c_sec_p sec_n $&c_sec_n"
  destroy all
end
.endc
.end
