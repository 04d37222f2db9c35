rubvco tank modes and small-signal loop gain
.include ../spice/rubvco_tank.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.param vdd=1.8 vtune=0.8 code=0

* supplies and reference current
Vdd vdd 0 {vdd}
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 1k
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* band code through the bit inputs
Vb0 b0_src 0 {vdd*(code - 2*floor(code/2))}
Vb1 b1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vb2 b2_src 0 {vdd*floor(code/4)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k

* tank with its bias and the buffer as its load
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias
Xtank tank_p tank_n vtune b0 b1 b2 en bias_tail vdd 0 rubvco_tank
Xbuffer tank_p tank_n lo_p lo_n bias_n vdd 0 rubvco_buffer
Clo_p lo_p 0 60f
Clo_n lo_n 0 60f
Itest tank_n tank_p dc 0 ac 1

* replica core for its own admittance
Xreplica rep_p rep_n bias_tail en b2 b1 vdd 0 rubvco_core
Vrep_p rep_p 0 dc {vdd} ac 0.5
Vrep_n rep_n 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
set worst_wanted = 1e9
set worst_upper = 0
foreach code 0 1 2 3 4 5 6 7
  foreach tune 0.2 1.4
    alterparam code=$code
    alterparam vtune=$tune
    reset
    ac dec 200 1e9 15e9
    let ytotal = 1/(v(tank_p) - v(tank_n))
    let gneg = -real((-i(vrep_p) + i(vrep_n))/2)
    let ztank = 1/(real(ytotal) + gneg + j(imag(ytotal)))
    let gain = gneg*mag(ztank)
    meas ac wanted max gain from=1.5e9 to=4.5e9
    meas ac upper max gain from=4.5e9 to=15e9
    echo "mode point code $code vtune $tune wanted $&wanted upper $&upper"
    if wanted < $worst_wanted
      set worst_wanted = "$&wanted"
    end
    if upper > $worst_upper
      set worst_upper = "$&upper"
    end
    destroy
  end
end
echo "gain_wanted = $worst_wanted"
echo "gain_upper = $worst_upper"
.endc
.end
