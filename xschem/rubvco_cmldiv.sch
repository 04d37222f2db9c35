v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=clk_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=i_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=i_n}
C {opin.sym} -400 -240 0 0 {name=p5 lab=q_p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q_n}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=bias_n}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=q_p}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=i_p}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=m_track}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {track pair} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=q_n}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=i_n}
C {lab_pin.sym} 420 30 0 1 {name=l106 lab=m_track}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l108 lab=q_n}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=q_p}
C {lab_pin.sym} 820 30 0 1 {name=l110 lab=m_hold}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vss}
T {cross pair: loop gain above 1} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l112 lab=q_p}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=q_n}
C {lab_pin.sym} 1220 30 0 1 {name=l114 lab=m_hold}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l116 lab=m_track}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=clk_n}
C {lab_pin.sym} 1620 30 0 1 {name=l118 lab=m_tail}
C {lab_pin.sym} 1620 0 0 1 {name=l119 lab=vss}
T {clock pair} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l120 lab=m_hold}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=clk_p}
C {lab_pin.sym} 2020 30 0 1 {name=l122 lab=m_tail}
C {lab_pin.sym} 2020 0 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l124 lab=m_tail}
C {lab_pin.sym} -20 300 0 0 {name=l125 lab=bias_n}
C {lab_pin.sym} 20 330 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l127 lab=vss}
T {tail with M15: 2 x 8 mirror units of 25 uA = 0.4 mA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 400 330 0 1 {name=l129 lab=q_p}
C {lab_pin.sym} 380 300 0 0 {name=l130 lab=vss}
T {load: about 1.3 kohm} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R2 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 800 330 0 1 {name=l132 lab=q_n}
C {lab_pin.sym} 780 300 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l134 lab=i_n}
C {lab_pin.sym} 1180 300 0 0 {name=l135 lab=q_p}
C {lab_pin.sym} 1220 330 0 1 {name=l136 lab=s_track}
C {lab_pin.sym} 1220 300 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l138 lab=i_p}
C {lab_pin.sym} 1580 300 0 0 {name=l139 lab=q_n}
C {lab_pin.sym} 1620 330 0 1 {name=l140 lab=s_track}
C {lab_pin.sym} 1620 300 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l142 lab=i_n}
C {lab_pin.sym} 1980 300 0 0 {name=l143 lab=i_p}
C {lab_pin.sym} 2020 330 0 1 {name=l144 lab=s_hold}
C {lab_pin.sym} 2020 300 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l146 lab=i_p}
C {lab_pin.sym} -20 600 0 0 {name=l147 lab=i_n}
C {lab_pin.sym} 20 630 0 1 {name=l148 lab=s_hold}
C {lab_pin.sym} 20 600 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l150 lab=s_track}
C {lab_pin.sym} 380 600 0 0 {name=l151 lab=clk_p}
C {lab_pin.sym} 420 630 0 1 {name=l152 lab=s_tail}
C {lab_pin.sym} 420 600 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M13 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l154 lab=s_hold}
C {lab_pin.sym} 780 600 0 0 {name=l155 lab=clk_n}
C {lab_pin.sym} 820 630 0 1 {name=l156 lab=s_tail}
C {lab_pin.sym} 820 600 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M14 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l158 lab=s_tail}
C {lab_pin.sym} 1180 600 0 0 {name=l159 lab=bias_n}
C {lab_pin.sym} 1220 630 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l161 lab=vss}
T {tail with M16: same as M7 and M15} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R3 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1600 630 0 1 {name=l163 lab=i_p}
C {lab_pin.sym} 1580 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R4 W=1 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2000 630 0 1 {name=l166 lab=i_n}
C {lab_pin.sym} 1980 600 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M15 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l200 lab=m_tail}
C {lab_pin.sym} -20 900 0 0 {name=l201 lab=bias_n}
C {lab_pin.sym} 20 930 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l203 lab=vss}
T {second half of the master tail} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M16 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l204 lab=s_tail}
C {lab_pin.sym} 1180 900 0 0 {name=l205 lab=bias_n}
C {lab_pin.sym} 1220 930 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l207 lab=vss}
T {second half of the slave tail} 1240 940 0 0 0.2 0.2 {}
