v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=bias_n}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {pair} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.3 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=amp}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=in_n}
C {lab_pin.sym} 420 30 0 1 {name=l106 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.3 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l108 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=mirror}
C {lab_pin.sym} 820 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vdd}
T {mirror} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.3 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l112 lab=amp}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=mirror}
C {lab_pin.sym} 1220 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l116 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=bias_n}
C {lab_pin.sym} 1620 30 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l119 lab=vss}
T {tail: 8 units = 0.2 mA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l120 lab=amp_b}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=amp}
C {lab_pin.sym} 2020 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l123 lab=vdd}
T {inverter} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l124 lab=amp_b}
C {lab_pin.sym} -20 300 0 0 {name=l125 lab=amp}
C {lab_pin.sym} 20 330 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l128 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l129 lab=amp_b}
C {lab_pin.sym} 420 270 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l131 lab=vdd}
T {inverter} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l132 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l133 lab=amp_b}
C {lab_pin.sym} 820 330 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l135 lab=vss}
