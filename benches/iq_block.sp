rubvco quadrature divider alone
.include ../build/netlist/rubvco_iqdiv.spice
.include ../build/netlist/rubvco_bias.spice
.include lo_load.spice
.param vdd=1.8 fin=2.44e9 amp=0.25 vcm=1.0

* supplies and reference current
Vdd vdd 0 {vdd}
Vdd_iq vdd_iq 0 {vdd}
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias

* buffered LO through the buffer's output impedance
* The follower's output resistance near 200 ohm is the source impedance,
* and 0.5 V peak differential is the drive at which the input offset
* budget is set.
Vlo_p src_p 0 dc {vcm} sin({vcm} {amp} {fin})
Vlo_n src_n 0 dc {vcm} sin({vcm} {-amp} {fin})
Rlo_p src_p lo_p 200
Rlo_n src_n lo_n 200

* enable through a logic output impedance, rising at 6 ns
Ven en_src 0 pwl(0 0 6n 0 6.05n {vdd})
Ren en_src iq_en 1k

Xiq lo_p lo_n iq_en lo_i_p lo_i_n lo_q_p lo_q_n bias_n vdd_iq 0 rubvco_iqdiv

* mixer supply, replica gate bias and one mixer-like load each for I and Q
Vmix_drain mix_drain 0 1.2
Vmix_source mix_source 0 0.4
Imix_gate mix_drain mix_gate 20u
XMmix_replica mix_gate mix_gate mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cmix_gate mix_gate 0 1p
Xload_i lo_i_p lo_i_n mix_gate mix_drain mix_source rubvco_lo_load
Xload_q lo_q_p lo_q_n mix_gate mix_drain mix_source rubvco_lo_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(lo_p) v(lo_n) v(iq_en) i(Vdd_iq)

* off for 6 ns, then on
* The leakage is taken over the 5 ns before iq_en rises, less the last
* 0.5 ns, where the edge couples into the supply. The quadrature and
* the supply current are taken over 12 ns that start 24 ns after the edge,
* and the run ends 1 ns later, so that LO edges enclose the last I edge.
tran 2p 43n 0 2p
let i_supply = -i(Vdd_iq)
let lo_i_p = v(lo_i_p)
let lo_i_n = v(lo_i_n)
let lo_q_p = v(lo_q_p)
let lo_q_n = v(lo_q_n)
let lo_p = v(lo_p)
let lo_n = v(lo_n)
let iq_en = v(iq_en)
wrdata iq_block.txt lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n iq_en i_supply
echo "iq_block transient done"
.endc
.end
