rubvco model characterisation, quadrature divider
* The divider alone at the corner, driven by a differential sine at 2.44 GHz
* through the buffer's output resistance, with one mixer-like load on each
* of I and Q. The fundamentals of I and Q at f/2 give the phase and gain
* errors that set the model's image rejection.
.include header.spice
.include netlist.spice
.include lo_load.spice
.param freq=2.44e9 amp=0.25 vcm=1.0

Vdd vdd 0 {vdd}
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias

* buffered LO through about 200 ohm, 0.5 V peak differential
Vlo_p src_p 0 dc {vcm} sin({vcm} {amp} {freq})
Vlo_n src_n 0 dc {vcm} sin({vcm} {-amp} {freq})
Rlo_p src_p lo_p 200
Rlo_n src_n lo_n 200

* enable through a logic output impedance
Ven en_src 0 {vdd}
Ren en_src iq_en 1k

Xiq lo_p lo_n iq_en lo_i_p lo_i_n lo_q_p lo_q_n bias_n vdd 0 rubvco_iqdiv

* mixer supply, replica gate bias and one load each for I and Q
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
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)

* The fit takes the last four output cycles, after 8 ns of start-up.
tran 2p 11.3n 0 2p
let lo_i_p = v(lo_i_p)
let lo_i_n = v(lo_i_n)
let lo_q_p = v(lo_q_p)
let lo_q_n = v(lo_q_n)
wrdata model_iq.txt lo_i_p lo_i_n lo_q_p lo_q_n
echo "model quadrature characterisation done"
quit
.endc
.end
