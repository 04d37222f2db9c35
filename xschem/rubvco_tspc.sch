v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l100 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=out}
C {lab_pin.sym} 20 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {tspc} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l104 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l106 lab=first}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l108 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=out}
C {lab_pin.sym} 820 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l112 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 1220 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l116 lab=y}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=x}
C {lab_pin.sym} 1620 30 0 1 {name=l118 lab=second}
C {lab_pin.sym} 1620 0 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l120 lab=second}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 2020 30 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l124 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l125 lab=y}
C {lab_pin.sym} 20 270 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l128 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l129 lab=y}
C {lab_pin.sym} 420 330 0 1 {name=l130 lab=third}
C {lab_pin.sym} 420 300 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l132 lab=third}
C {lab_pin.sym} 780 300 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 820 330 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l136 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l137 lab=clk}
C {lab_pin.sym} 1220 330 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l139 lab=vss}
T {clear x while clk is high} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l140 lab=out_b}
C {lab_pin.sym} 1580 300 0 0 {name=l141 lab=out}
C {lab_pin.sym} 1620 270 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l143 lab=vdd}
T {keeper} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l144 lab=out_b}
C {lab_pin.sym} 1980 300 0 0 {name=l145 lab=out}
C {lab_pin.sym} 2020 330 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l148 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l149 lab=out_b}
C {lab_pin.sym} 20 570 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l152 lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l153 lab=out_b}
C {lab_pin.sym} 420 630 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l155 lab=vss}
