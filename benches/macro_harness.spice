* rubvco bench harness
*
* The shared sources, with the quadrature LO loads and the iq_en drive of
* the whole macro.

.include bench_sources.spice

* quadrature LO loads, one mixer each for I and Q
Xlo_load_i lo_i_p lo_i_n mix_gate mix_drain mix_source rubvco_lo_load
Xlo_load_q lo_q_p lo_q_n mix_gate mix_drain mix_source rubvco_lo_load

* quadrature enable through a logic output impedance
* iq_en starts at iq_on and changes state once at iq_toggle.
.param iq_on=0 iq_toggle=1
Viq_en iq_en_src 0 pwl(0 {vdd*iq_on} {iq_toggle} {vdd*iq_on} {iq_toggle + 50p} {vdd*(1 - iq_on)})
Riq_en iq_en_src iq_en 1k
