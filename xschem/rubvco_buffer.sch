v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=bias_n}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {follower: 1 mA at low Vov, big Cgs bootstraps the load} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=96 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=in_n}
C {lab_pin.sym} 420 30 0 1 {name=l106 lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vss}
T {follower: 1 mA at low Vov, big Cgs bootstraps the load} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3[3:0] L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l108 lab=out_p}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=bias_n}
C {lab_pin.sym} 820 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vss}
T {sink: 4 x 10 mirror units of 25 uA = 1 mA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4[3:0] L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l112 lab=out_n}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=bias_n}
C {lab_pin.sym} 1220 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vss}
T {sink: 4 x 10 mirror units of 25 uA = 1 mA} 1240 40 0 0 0.2 0.2 {}
