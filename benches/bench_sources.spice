* rubvco bench sources
*
* Sources and loads that every bench shares: the supply, the reference
* current, the loop filter that drives vtune and the direct LO load.

.include lo_load.spice

* supply and reference current
Vdd vdd 0 {vdd + supply_step}
.param supply_step=0
Iref vdd ibias_src {100u*ibias_on}
.param ibias_on=1
Rref ibias_src ibias 1k

* loop filter output
Vtune vtune_src 0 {vtune_mv/1000}
Rtune vtune_src vtune 1k
Ctune vtune 0 20p

* mixer supply and its replica gate bias
* The replica runs near threshold, so the quad gates rest at their
* switching point at every corner.
Vmix_drain mix_drain 0 1.2
Vmix_source mix_source 0 0.4
Imix_gate mix_drain mix_gate 20u
XMmix_replica mix_gate mix_gate mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cmix_gate mix_gate 0 1p

* direct LO load
Xlo_load lo_p lo_n mix_gate mix_drain mix_source rubvco_lo_load
