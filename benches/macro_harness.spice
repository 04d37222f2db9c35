* rubvco bench harness
*
* Sources and loads around the macro: the supply, the reference current,
* the loop filter that drives vtune and the mixer-like LO load.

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

* mixer switching quad as the LO load
Vmix_source mix_source 0 0.4
XMq1 vdd lo_p mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq2 vdd lo_n mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq3 vdd lo_n mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMq4 vdd lo_p mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f
