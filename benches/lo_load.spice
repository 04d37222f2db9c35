* rubvco mixer-like LO load
*
* A receiver's switching quad as a receiver connects it. Each LO line is
* AC-coupled through a MIM to two quad gates, whose DC level comes through
* poly resistors from a replica diode of the quad device, so that the gates
* sit at the switching point at every corner. Drains and sources are on the
* mixer's own nodes, so the macro's supply carries none of the quad current.

.subckt rubvco_lo_load lo_p lo_n gate_bias mix_drain mix_source

* coupling capacitors
XCc_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
XCc_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1

* gate bias resistors
XRg_p gate_bias gate_p 0 sky130_fd_pr__res_high_po W=0.35 L=20
XRg_n gate_bias gate_n 0 sky130_fd_pr__res_high_po W=0.35 L=20

* switching quad
XMq1 if_p gate_p mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq2 if_n gate_n mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq3 if_p gate_n mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq4 if_n gate_p mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* IF load resistors to the mixer supply
XRif_p mix_drain if_p 0 sky130_fd_pr__res_high_po W=1 L=2
XRif_n mix_drain if_n 0 sky130_fd_pr__res_high_po W=1 L=2

* LO wiring to the mixer
Cwire_p lo_p 0 50f
Cwire_n lo_n 0 50f
.ends rubvco_lo_load
