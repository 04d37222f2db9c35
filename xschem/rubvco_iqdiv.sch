v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rubvco quadrature divider} -380 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=lo_n}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=iq_en}
C {opin.sym} -400 -360 0 0 {name=p4 lab=lo_i_p}
C {opin.sym} -400 -320 0 0 {name=p5 lab=lo_i_n}
C {opin.sym} -400 -280 0 0 {name=p6 lab=lo_q_p}
C {opin.sym} -400 -240 0 0 {name=p7 lab=lo_q_n}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=bias_n}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=vss}
T {I latch: tracks the inverted Q while clk_p is high} -380 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=i_n}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=q_n}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=i_track}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {track pair: W=12 keeps its offset near 3.5 mV sigma, small against the I and Q edge slope. Four fingers of 3 um, so that the outer strips are the tail side} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l104 lab=i_p}
C {lab_pin.sym} 380 0 0 0 {name=l105 lab=q_p}
C {lab_pin.sym} 420 30 0 1 {name=l106 lab=i_track}
C {lab_pin.sym} 420 0 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l108 lab=i_n}
C {lab_pin.sym} 780 0 0 0 {name=l109 lab=i_p}
C {lab_pin.sym} 820 30 0 1 {name=l110 lab=i_hold}
C {lab_pin.sym} 820 0 0 1 {name=l111 lab=vss}
T {hold pair: same as the track pair, loop gain above 1 with the loads} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l112 lab=i_p}
C {lab_pin.sym} 1180 0 0 0 {name=l113 lab=i_n}
C {lab_pin.sym} 1220 30 0 1 {name=l114 lab=i_hold}
C {lab_pin.sym} 1220 0 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l116 lab=i_track}
C {lab_pin.sym} 1580 0 0 0 {name=l117 lab=clk_p}
C {lab_pin.sym} 1620 30 0 1 {name=l118 lab=i_tail}
C {lab_pin.sym} 1620 0 0 1 {name=l119 lab=vss}
T {clock pair: W=8, so the two clock gates of a side stay near 20 fF behind the coupling MIM} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l120 lab=i_hold}
C {lab_pin.sym} 1980 0 0 0 {name=l121 lab=clk_n}
C {lab_pin.sym} 2020 30 0 1 {name=l122 lab=i_tail}
C {lab_pin.sym} 2020 0 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M7 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l124 lab=i_mirror}
C {lab_pin.sym} 2380 0 0 0 {name=l125 lab=bias_n}
C {lab_pin.sym} 2420 30 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l127 lab=vss}
T {tail with M8: 2 x 8 mirror units of 25 uA = 0.4 mA} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M8 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l128 lab=i_mirror}
C {lab_pin.sym} 2780 0 0 0 {name=l129 lab=bias_n}
C {lab_pin.sym} 2820 30 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l131 lab=vss}
T {Q latch: the same cell, tracks I while clk_n is high} -380 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l132 lab=q_n}
C {lab_pin.sym} -20 300 0 0 {name=l133 lab=i_p}
C {lab_pin.sym} 20 330 0 1 {name=l134 lab=q_track}
C {lab_pin.sym} 20 300 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l136 lab=q_p}
C {lab_pin.sym} 380 300 0 0 {name=l137 lab=i_n}
C {lab_pin.sym} 420 330 0 1 {name=l138 lab=q_track}
C {lab_pin.sym} 420 300 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l140 lab=q_n}
C {lab_pin.sym} 780 300 0 0 {name=l141 lab=q_p}
C {lab_pin.sym} 820 330 0 1 {name=l142 lab=q_hold}
C {lab_pin.sym} 820 300 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M12 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l144 lab=q_p}
C {lab_pin.sym} 1180 300 0 0 {name=l145 lab=q_n}
C {lab_pin.sym} 1220 330 0 1 {name=l146 lab=q_hold}
C {lab_pin.sym} 1220 300 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M13 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l148 lab=q_track}
C {lab_pin.sym} 1580 300 0 0 {name=l149 lab=clk_n}
C {lab_pin.sym} 1620 330 0 1 {name=l150 lab=q_tail}
C {lab_pin.sym} 1620 300 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M14 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l152 lab=q_hold}
C {lab_pin.sym} 1980 300 0 0 {name=l153 lab=clk_p}
C {lab_pin.sym} 2020 330 0 1 {name=l154 lab=q_tail}
C {lab_pin.sym} 2020 300 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M15 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l156 lab=q_mirror}
C {lab_pin.sym} 2380 300 0 0 {name=l157 lab=bias_n}
C {lab_pin.sym} 2420 330 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M16 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l160 lab=q_mirror}
C {lab_pin.sym} 2780 300 0 0 {name=l161 lab=bias_n}
C {lab_pin.sym} 2820 330 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l163 lab=vss}
T {I loads and rest state} -380 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l164 lab=i_head_p}
C {lab_pin.sym} 0 630 0 1 {name=l165 lab=i_p}
C {lab_pin.sym} -20 600 0 0 {name=l166 lab=vss}
T {load: about 1.3 kohm, 0.5 V of swing at 0.4 mA, drawn 1.41 um wide (a width of the kit cell) and as long as the 1 um cell of the prescaler in squares} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R2 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l167 lab=i_head_n}
C {lab_pin.sym} 400 630 0 1 {name=l168 lab=i_n}
C {lab_pin.sym} 380 600 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=M17 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l171 lab=iq_en_b}
C {lab_pin.sym} 820 630 0 1 {name=l172 lab=i_head_p}
C {lab_pin.sym} 820 600 0 1 {name=l173 lab=vdd}
T {header: one a load, so a rest state costs no current. W=16 drops about 40 mV at 0.4 mA. High Vt, because a standard pfet leaks about 0.6 uA into the pulled-down output at ff_hot} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M18 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l175 lab=iq_en_b}
C {lab_pin.sym} 1220 630 0 1 {name=l176 lab=i_head_n}
C {lab_pin.sym} 1220 600 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l178 lab=i_n}
C {lab_pin.sym} 1580 600 0 0 {name=l179 lab=iq_en_b}
C {lab_pin.sym} 1620 630 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l181 lab=vss}
T {rest pull-down: i_n low while iq_en is low. W=1, so that both strips of the one finger take a via} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l182 lab=i_p}
C {lab_pin.sym} 1980 600 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 630 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l185 lab=vss}
T {dummy: matches M19 on i_p} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l187 lab=iq_en}
C {lab_pin.sym} 2420 630 0 1 {name=l188 lab=i_p}
C {lab_pin.sym} 2420 600 0 1 {name=l189 lab=vdd}
T {rest pull-up: i_p high while iq_en is low} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2820 630 0 1 {name=l192 lab=i_n}
C {lab_pin.sym} 2820 600 0 1 {name=l193 lab=vdd}
T {dummy: matches M21 on i_n} 2840 640 0 0 0.2 0.2 {}
T {Q loads and rest state: the same as I} -380 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R3 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l194 lab=q_head_p}
C {lab_pin.sym} 0 930 0 1 {name=l195 lab=q_p}
C {lab_pin.sym} -20 900 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R4 W=1.41 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l197 lab=q_head_n}
C {lab_pin.sym} 400 930 0 1 {name=l198 lab=q_n}
C {lab_pin.sym} 380 900 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 900 0 0 {name=M23 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l201 lab=iq_en_b}
C {lab_pin.sym} 820 930 0 1 {name=l202 lab=q_head_p}
C {lab_pin.sym} 820 900 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=M24 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l205 lab=iq_en_b}
C {lab_pin.sym} 1220 930 0 1 {name=l206 lab=q_head_n}
C {lab_pin.sym} 1220 900 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l208 lab=q_n}
C {lab_pin.sym} 1580 900 0 0 {name=l209 lab=iq_en_b}
C {lab_pin.sym} 1620 930 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l212 lab=q_p}
C {lab_pin.sym} 1980 900 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l217 lab=iq_en}
C {lab_pin.sym} 2420 930 0 1 {name=l218 lab=q_p}
C {lab_pin.sym} 2420 900 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2820 930 0 1 {name=l222 lab=q_n}
C {lab_pin.sym} 2820 900 0 1 {name=l223 lab=vdd}
T {output stages: four matched source followers} -380 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M29 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l225 lab=i_p}
C {lab_pin.sym} 20 1230 0 1 {name=l226 lab=lo_i_p}
C {lab_pin.sym} 20 1200 0 1 {name=l227 lab=vss}
T {follower: W=12 at 0.2 mA gives an output pole near 4 GHz into the mixer load} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M30 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l229 lab=i_n}
C {lab_pin.sym} 420 1230 0 1 {name=l230 lab=lo_i_n}
C {lab_pin.sym} 420 1200 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M31 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l233 lab=q_p}
C {lab_pin.sym} 820 1230 0 1 {name=l234 lab=lo_q_p}
C {lab_pin.sym} 820 1200 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M32 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l237 lab=q_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l238 lab=lo_q_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M33 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l240 lab=sink_i_p}
C {lab_pin.sym} 1580 1200 0 0 {name=l241 lab=bias_n}
C {lab_pin.sym} 1620 1230 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l243 lab=vss}
T {sink: 8 mirror units = 0.2 mA, enough to slew the mixer gate and wiring at 1.4 GHz} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M34 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l244 lab=sink_i_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l245 lab=bias_n}
C {lab_pin.sym} 2020 1230 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M35 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l248 lab=sink_q_p}
C {lab_pin.sym} 2380 1200 0 0 {name=l249 lab=bias_n}
C {lab_pin.sym} 2420 1230 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M36 L=1 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l252 lab=sink_q_n}
C {lab_pin.sym} 2780 1200 0 0 {name=l253 lab=bias_n}
C {lab_pin.sym} 2820 1230 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l255 lab=vss}
T {clock input: AC coupling and rebias with no offset} -380 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l256 lab=lo_p}
C {lab_pin.sym} 0 1530 0 0 {name=l257 lab=clk_p}
T {coupling MIM: about 0.2 pF, ten times the clock gates, so the buffer sees little more than the gates} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l258 lab=lo_n}
C {lab_pin.sym} 400 1530 0 0 {name=l259 lab=clk_n}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=R5 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 1 {name=l260 lab=ref}
C {lab_pin.sym} 800 1530 0 1 {name=l261 lab=clk_p}
C {lab_pin.sym} 780 1500 0 0 {name=l262 lab=vss}
T {rebias: about 10 kohm from ref to each gate, corner near 80 MHz. Low enough that the coupling MIMs recharge within about 15 ns of iq_en rising} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R6 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l263 lab=ref}
C {lab_pin.sym} 1200 1530 0 1 {name=l264 lab=clk_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R7 W=0.35 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l266 lab=ref_top}
C {lab_pin.sym} 1600 1530 0 1 {name=l267 lab=ref}
C {lab_pin.sym} 1580 1500 0 0 {name=l268 lab=vss}
T {divider: ref near 0.65 vdd at about 90 uA, a low source impedance for the recharge} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=R8 W=0.35 L=12.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l269 lab=ref}
C {lab_pin.sym} 2000 1530 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 1500 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l273 lab=iq_en_b}
C {lab_pin.sym} 2420 1530 0 1 {name=l274 lab=ref_top}
C {lab_pin.sym} 2420 1500 0 1 {name=l275 lab=vdd}
T {divider switch: W=4 drops about 70 mV at 90 uA, high Vt for its leakage. The clock gates rest at vss while iq_en is low, which blocks the path from the rest pull-up through both pairs of a latch to its rest pull-down} 2440 1540 0 0 0.2 0.2 {}
T {enable} -380 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l280 lab=iq_on}
C {lab_pin.sym} 380 1800 0 0 {name=l281 lab=iq_en_b}
C {lab_pin.sym} 420 1830 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l283 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l292 lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l293 lab=iq_en_b}
C {lab_pin.sym} 420 2130 0 1 {name=l294 lab=iq_on}
C {lab_pin.sym} 420 2100 0 1 {name=l295 lab=vdd}
T {switch driver: W=1 charges the switch gates and their wiring, about 250 fF, within about 2 ns. A slower ramp only stretches the time in which the dividers run with part of their tail current} 440 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l285 lab=iq_en}
C {lab_pin.sym} 820 1830 0 1 {name=l286 lab=iq_en_b}
C {lab_pin.sym} 820 1800 0 1 {name=l287 lab=vdd}
T {inverter} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l288 lab=iq_en_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l289 lab=iq_en}
C {lab_pin.sym} 1220 1830 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l291 lab=vss}
T {current switches: one above each tail and sink} -380 2360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M38 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l300 lab=i_tail}
C {lab_pin.sym} -20 2400 0 0 {name=l301 lab=iq_on}
C {lab_pin.sym} 20 2430 0 1 {name=l302 lab=i_mirror}
C {lab_pin.sym} 20 2400 0 1 {name=l303 lab=vss}
T {tail switch: about 25 ohm, 10 mV at 0.4 mA. It sits on the mirror drain, so the mirror keeps its Vgs. The mirrors still leave triode when iq_en rises, and the charge that their gates give up lifts bias_n by about 30 mV for some 10 ns} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M43 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l304 lab=q_tail}
C {lab_pin.sym} 380 2400 0 0 {name=l305 lab=iq_on}
C {lab_pin.sym} 420 2430 0 1 {name=l306 lab=q_mirror}
C {lab_pin.sym} 420 2400 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M44 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l308 lab=lo_i_p}
C {lab_pin.sym} 780 2400 0 0 {name=l309 lab=iq_on}
C {lab_pin.sym} 820 2430 0 1 {name=l310 lab=sink_i_p}
C {lab_pin.sym} 820 2400 0 1 {name=l311 lab=vss}
T {sink switch: half the tail switch for half the current} 840 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M45 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l312 lab=lo_i_n}
C {lab_pin.sym} 1180 2400 0 0 {name=l313 lab=iq_on}
C {lab_pin.sym} 1220 2430 0 1 {name=l314 lab=sink_i_n}
C {lab_pin.sym} 1220 2400 0 1 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M46 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l316 lab=lo_q_p}
C {lab_pin.sym} 1580 2400 0 0 {name=l317 lab=iq_on}
C {lab_pin.sym} 1620 2430 0 1 {name=l318 lab=sink_q_p}
C {lab_pin.sym} 1620 2400 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M47 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l320 lab=lo_q_n}
C {lab_pin.sym} 1980 2400 0 0 {name=l321 lab=iq_on}
C {lab_pin.sym} 2020 2430 0 1 {name=l322 lab=sink_q_n}
C {lab_pin.sym} 2020 2400 0 1 {name=l323 lab=vss}
