v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rubvco bank} -380 -760 0 0 0.5 0.5 {}
T {varactors: 12 x W=96 L=0.15 a side, accumulation mode, well and diffusions on vss, about 1.5 bank steps of tuning. Each drawn as 12 devices of 2 fingers of 4 um, each in its own n-tap ring, so that the well path from any gate to a tap is about 0.6 um (24 fingers in one ring left the code-7 Q under 20)} -360 -560 0 0 0.2 0.2 {}
T {off bias: a divider on each inverted bit control, vdd/2 while the bit is off and ground while it is on, so an on bit never pulls another bit's bias down} 500 -560 0 0 0.2 0.2 {}
T {unit: 0.3 pF MIM a side, W=64 L=0.15 switch for Q near 36, 1, 2 and 4 units for the three bits} -360 -320 0 0 0.2 0.2 {}
T {pull-downs: hold the switch terminals at vss while on} -360 -300 0 0 0.2 0.2 {}
T {bias resistors: about 18 kohm, far above the secondary's parallel resistance} -360 -280 0 0 0.2 0.2 {}
T {bit drivers: minimum inverters, band changes are slow} -360 -260 0 0 0.2 0.2 {}
T {gate clamp: the long driver pfet against RG holds an on switch gate about 0.1 V under vdd, so the switch oxide stays under 2.0 V at 1.98 V while its terminals dip below ground} -360 -240 0 0 0.2 0.2 {}
C {iopin.sym} -360 -700 0 0 {name=p1 lab=sec_p}
C {iopin.sym} -360 -670 0 0 {name=p2 lab=sec_n}
C {ipin.sym} -360 -640 0 0 {name=p3 lab=b0}
C {ipin.sym} -360 -610 0 0 {name=p4 lab=b1}
C {ipin.sym} -360 -580 0 0 {name=p5 lab=b2}
C {iopin.sym} -200 -700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -670 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MV1[11:0] L=0.15 W=96 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=sec_p}
C {lab_pin.sym} 20 -610 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=MV2[11:0] L=0.15 W=96 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 -640 0 0 {name=l6 lab=sec_n}
C {lab_pin.sym} 220 -610 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -640 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -660 0 0 {name=RT0 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -690 0 0 {name=l900 lab=gb0}
C {lab_pin.sym} 500 -630 0 0 {name=l901 lab=vmid0}
C {lab_pin.sym} 480 -660 0 0 {name=l902 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -660 0 0 {name=RB0 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -690 0 0 {name=l903 lab=vmid0}
C {lab_pin.sym} 600 -630 0 0 {name=l904 lab=vss}
C {lab_pin.sym} 580 -660 0 0 {name=l905 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -660 0 0 {name=CM0 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -690 0 0 {name=l906 lab=vmid0}
C {lab_pin.sym} 700 -630 0 0 {name=l907 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -660 0 0 {name=RT1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -690 0 0 {name=l910 lab=gb1}
C {lab_pin.sym} 800 -630 0 0 {name=l911 lab=vmid1}
C {lab_pin.sym} 780 -660 0 0 {name=l912 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -660 0 0 {name=RB1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -690 0 0 {name=l913 lab=vmid1}
C {lab_pin.sym} 900 -630 0 0 {name=l914 lab=vss}
C {lab_pin.sym} 880 -660 0 0 {name=l915 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -660 0 0 {name=CM1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -690 0 0 {name=l916 lab=vmid1}
C {lab_pin.sym} 1000 -630 0 0 {name=l917 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -660 0 0 {name=RT2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -690 0 0 {name=l920 lab=gb2}
C {lab_pin.sym} 1100 -630 0 0 {name=l921 lab=vmid2}
C {lab_pin.sym} 1080 -660 0 0 {name=l922 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -660 0 0 {name=RB2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -690 0 0 {name=l923 lab=vmid2}
C {lab_pin.sym} 1200 -630 0 0 {name=l924 lab=vss}
C {lab_pin.sym} 1180 -660 0 0 {name=l925 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -660 0 0 {name=CM2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -690 0 0 {name=l926 lab=vmid2}
C {lab_pin.sym} 1300 -630 0 0 {name=l927 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CP0 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l101 lab=sec_p}
C {lab_pin.sym} 0 -170 0 0 {name=l102 lab=a0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CN0 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l103 lab=sec_n}
C {lab_pin.sym} 100 -170 0 0 {name=l104 lab=c0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MS0 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l105 lab=a0}
C {lab_pin.sym} -20 -80 0 0 {name=l106 lab=g0}
C {lab_pin.sym} 20 -50 0 1 {name=l107 lab=c0}
C {lab_pin.sym} 20 -80 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MA0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l109 lab=a0}
C {lab_pin.sym} -20 40 0 0 {name=l110 lab=g0}
C {lab_pin.sym} 20 70 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 40 0 0 {name=MC0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 10 0 1 {name=l113 lab=c0}
C {lab_pin.sym} 120 40 0 0 {name=l114 lab=g0}
C {lab_pin.sym} 160 70 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 160 40 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RA0 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l117 lab=a0}
C {lab_pin.sym} 300 -170 0 0 {name=l118 lab=vmid0}
C {lab_pin.sym} 280 -200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RC0 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l120 lab=c0}
C {lab_pin.sym} 400 -170 0 0 {name=l121 lab=vmid0}
C {lab_pin.sym} 380 -200 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 60 0 0 {name=l124 lab=b0}
C {lab_pin.sym} 320 90 0 1 {name=l125 lab=gb0}
C {lab_pin.sym} 320 60 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l127 lab=gb0}
C {lab_pin.sym} 280 160 0 0 {name=l128 lab=b0}
C {lab_pin.sym} 320 190 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MJ0P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 400 60 0 0 {name=l132 lab=gb0}
C {lab_pin.sym} 440 90 0 1 {name=l133 lab=g0}
C {lab_pin.sym} 440 60 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MJ0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l135 lab=g0}
C {lab_pin.sym} 400 160 0 0 {name=l136 lab=gb0}
C {lab_pin.sym} 440 190 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=CP1[1:0] model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l141 lab=sec_p}
C {lab_pin.sym} 500 -170 0 0 {name=l142 lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CN1[1:0] model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l143 lab=sec_n}
C {lab_pin.sym} 600 -170 0 0 {name=l144 lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MS1[1:0] L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l145 lab=a1}
C {lab_pin.sym} 480 -80 0 0 {name=l146 lab=g1}
C {lab_pin.sym} 520 -50 0 1 {name=l147 lab=c1}
C {lab_pin.sym} 520 -80 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MA1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l149 lab=a1}
C {lab_pin.sym} 480 40 0 0 {name=l150 lab=g1}
C {lab_pin.sym} 520 70 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=MC1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 10 0 1 {name=l153 lab=c1}
C {lab_pin.sym} 620 40 0 0 {name=l154 lab=g1}
C {lab_pin.sym} 660 70 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 660 40 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RA1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l157 lab=a1}
C {lab_pin.sym} 800 -170 0 0 {name=l158 lab=vmid1}
C {lab_pin.sym} 780 -200 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RC1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -230 0 0 {name=l160 lab=c1}
C {lab_pin.sym} 900 -170 0 0 {name=l161 lab=vmid1}
C {lab_pin.sym} 880 -200 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 780 60 0 0 {name=l164 lab=b1}
C {lab_pin.sym} 820 90 0 1 {name=l165 lab=gb1}
C {lab_pin.sym} 820 60 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l167 lab=gb1}
C {lab_pin.sym} 780 160 0 0 {name=l168 lab=b1}
C {lab_pin.sym} 820 190 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 60 0 0 {name=MJ1P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 900 60 0 0 {name=l172 lab=gb1}
C {lab_pin.sym} 940 90 0 1 {name=l173 lab=g1}
C {lab_pin.sym} 940 60 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 160 0 0 {name=MJ1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 130 0 1 {name=l175 lab=g1}
C {lab_pin.sym} 900 160 0 0 {name=l176 lab=gb1}
C {lab_pin.sym} 940 190 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 940 160 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CP2[3:0] model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l181 lab=sec_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l182 lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=CN2[3:0] model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l183 lab=sec_n}
C {lab_pin.sym} 1100 -170 0 0 {name=l184 lab=c2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MS2[3:0] L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l185 lab=a2}
C {lab_pin.sym} 980 -80 0 0 {name=l186 lab=g2}
C {lab_pin.sym} 1020 -50 0 1 {name=l187 lab=c2}
C {lab_pin.sym} 1020 -80 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MA2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l189 lab=a2}
C {lab_pin.sym} 980 40 0 0 {name=l190 lab=g2}
C {lab_pin.sym} 1020 70 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 40 0 0 {name=MC2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 10 0 1 {name=l193 lab=c2}
C {lab_pin.sym} 1120 40 0 0 {name=l194 lab=g2}
C {lab_pin.sym} 1160 70 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RA2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l197 lab=a2}
C {lab_pin.sym} 1300 -170 0 0 {name=l198 lab=vmid2}
C {lab_pin.sym} 1280 -200 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RC2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l200 lab=c2}
C {lab_pin.sym} 1400 -170 0 0 {name=l201 lab=vmid2}
C {lab_pin.sym} 1380 -200 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1280 60 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 1320 90 0 1 {name=l205 lab=gb2}
C {lab_pin.sym} 1320 60 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l207 lab=gb2}
C {lab_pin.sym} 1280 160 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 1320 190 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1320 160 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 60 0 0 {name=MJ2P L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1400 60 0 0 {name=l212 lab=gb2}
C {lab_pin.sym} 1440 90 0 1 {name=l213 lab=g2}
C {lab_pin.sym} 1440 60 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 160 0 0 {name=MJ2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 1 {name=l215 lab=g2}
C {lab_pin.sym} 1400 160 0 0 {name=l216 lab=gb2}
C {lab_pin.sym} 1440 190 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1440 160 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 160 0 0 {name=RG0 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 0 {name=l930 lab=g0}
C {lab_pin.sym} 520 190 0 0 {name=l931 lab=vss}
C {lab_pin.sym} 500 160 0 0 {name=l932 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 160 0 0 {name=RG1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 130 0 0 {name=l934 lab=g1}
C {lab_pin.sym} 1020 190 0 0 {name=l935 lab=vss}
C {lab_pin.sym} 1000 160 0 0 {name=l936 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 160 0 0 {name=RG2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 130 0 0 {name=l938 lab=g2}
C {lab_pin.sym} 1520 190 0 0 {name=l939 lab=vss}
C {lab_pin.sym} 1500 160 0 0 {name=l940 lab=vss}
