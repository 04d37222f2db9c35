rubvco phase noise, Leeson-form estimate with the bias-line term
.include ../spice/rubvco_tank.spice
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.include macro_harness_tank.spice
.param vdd=1.8 vtune_mv=200 code=0 enable=0 kick=0 drive=1 tail_step_na=0

* enable through the logic output impedance
Ven en_src 0 {vdd*enable}
Ren en_src en 1k

* differential test current into the primary for the impedance sweep
Itest tank_n tank_p dc 0 ac {drive} pulse(0 {1m*kick} 0.5n 20p 20p 100p 1)

* tail-gate step for the frequency sensitivity
* 2.5 nA into the filter node raises the tail gate alone by about 1.3 mV
* through the 500 kohm filter resistor (about 1.5% of tail current) and
* leaves the buffer sinks where they are. The figures below were read with
* the same 1.3 mV step through the earlier 125 kohm resistor. At code 0, tt, against the central slope of
* -20 and +20 nA, it read 4.4% high at vtune 0.2 V, where the term is small
* (-136 dBc/Hz), and 1.4% low at 1.4 V, where it is largest.
Itail_step 0 bias_tail dc {tail_step_na*1e-9}

* enabled replica core into an AC short, for its noise and tail current
* The replica has its own bias block, so the tank's tail gate is the only
* load on the main filter, as in the macro.
Iref_replica vdd ibias_replica_src {100u*ibias_on}
Rref_replica ibias_replica_src ibias_replica 1k
Xbias_replica ibias_replica bias_tail_replica bias_n_replica vdd 0 rubvco_bias
Itail_step_replica 0 bias_tail_replica dc {tail_step_na*1e-9}
Xreplica replica_p replica_n bias_tail_replica replica_en b2 b1 vdd 0 rubvco_core
Vreplica_en replica_en 0 {vdd}
Vshort_p vdd replica_p 0
Vshort_n vdd replica_n 0
Hsense_p sense mid Vshort_p 0.5
Hsense_n mid 0 Vshort_n -0.5
Rsense sense 0 1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3 4 5 6 7
  foreach mv 200 1400
    alterparam code=$code
    alterparam vtune_mv=$mv

    * impedance with the core disabled and every load in place
    * Steps of 5 MHz here and 100 MHz in the noise sweep move the estimate by
    * under 0.01 dB against steps six and ten times finer.
    alterparam enable=0
    alterparam kick=0
    alterparam tail_step_na=0
    reset
    ac lin 501 1.5e9 4e9
    let zre = real(v(tank_p) - v(tank_n))
    let zim = imag(v(tank_p) - v(tank_n))
    wrdata pn_{$code}_{$mv}_ac.txt zre zim
    destroy all

    * noise current of the enabled core
    * .noise needs an input source with an AC value. Itest serves as that
    * reference, and only the output noise is used.
    alterparam enable=1
    reset
    noise v(sense) Itest lin 31 1.5e9 4.5e9
    setplot noise1
    let si = onoise_spectrum
    wrdata pn_{$code}_{$mv}_noise.txt si
    destroy all

    * noise on the tail gate near 1 MHz, with the enabled core as its load
    noise v(bias_tail) Itest lin 3 0.9e6 1.1e6
    setplot noise1
    let vn = onoise_spectrum
    wrdata pn_{$code}_{$mv}_bias.txt vn
    destroy all

    * running oscillator, then again with the tail gate stepped
    * The amplitude is taken over the last half of the record. At every code
    * and tuning end at tt, ss_cold and ff_hot it settled within 1% by 11.6 ns
    * and within 0.1% by 16 ns, so the 18 to 36 ns window keeps 2 ns of margin
    * on the tighter bound. A 60 ns record changed Ps by 0.05% at most.
    alterparam kick=1
    foreach step_na 0 2.5
      alterparam tail_step_na=$step_na
      reset
      tran 5p 36n
      let tank_p = v(tank_p)
      let tank_n = v(tank_n)
      let bias_tail = v(bias_tail)
      let tail_current = i(vshort_p) + i(vshort_n)
      if $step_na = 0
        wrdata pn_{$code}_{$mv}_tran.txt tank_p tank_n bias_tail tail_current
      else
        wrdata pn_{$code}_{$mv}_step.txt tank_p tank_n bias_tail tail_current
      end
      destroy all
    end
    alterparam tail_step_na=0
    echo "phase noise point code $code vtune $mv done"
  end
end
.endc
.end
