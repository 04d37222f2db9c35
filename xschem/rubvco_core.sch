v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rubvco core} -380 -560 0 0 0.5 0.5 {}
T {pair: wide enough for a wanted-mode loop gain above 2 at every code while the upper mode stays under 0.6} 100 -420 0 0 0.2 0.2 {}
T {primary MIM: brings C1 near 1.2 pF differential so the upper mode stays down; two halves of 23 x 23 um in all, anti-parallel, so each tank net carries one bottom plate} 500 -420 0 0 0.2 0.2 {}
T {steering: wide for a small drop at up to 4.5 mA, so the tail stays in saturation; 16 fingers of 2.5 um keep each drawn strip at 0.56 mA or less} 100 -200 0 0 0.2 0.2 {}
T {dummy branch: takes the tail current to vdd while en is low} 400 -200 0 0 0.2 0.2 {}
T {tail: 110 mirror units of W=8 L=1, 2.75 mA, keeps codes 0 and 1 under 1.3 V peak at ff_hot} 100 40 0 0 0.2 0.2 {}
T {en inverter: drives only the dummy switch gate} 500 40 0 0 0.2 0.2 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=bias_tail}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=en}
C {ipin.sym} -360 -360 0 0 {name=p7 lab=b2}
C {ipin.sym} -360 -330 0 0 {name=p8 lab=b1}
C {iopin.sym} -360 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -360 -270 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=common}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M2 L=0.15 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=common}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -360 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=13.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -390 0 0 {name=l9 lab=tank_p}
C {lab_pin.sym} 440 -330 0 0 {name=l10 lab=tank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -360 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=13.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -390 0 0 {name=l71 lab=tank_n}
C {lab_pin.sym} 560 -330 0 0 {name=l72 lab=tank_p}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M3 L=0.15 W=40 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=common}
C {lab_pin.sym} -20 -140 0 0 {name=l12 lab=en}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 -140 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M4 L=0.15 W=40 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 320 -110 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 320 -140 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5[10:0] L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=bias_tail}
C {lab_pin.sym} 20 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -60 0 0 {name=l24 lab=en}
C {lab_pin.sym} 460 -30 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} 460 -60 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 20 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -10 0 1 {name=l27 lab=en_b}
C {lab_pin.sym} 420 20 0 0 {name=l28 lab=en}
C {lab_pin.sym} 460 50 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 460 20 0 1 {name=l30 lab=vss}
T {b2 boost: 50 more units, 1.25 mA, in codes 4 to 7 where Rp is lowest} 100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M8[4:0] L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=boost}
C {lab_pin.sym} -20 160 0 0 {name=l32 lab=bias_tail}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l34 lab=vss}
T {boost switch: opens the drains of the b2 units while b2 is low, so they draw no current; W=10 keeps its drop small at 1.25 mA, in 4 fingers for the strip current} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=boost}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=vss}
T {b1 boost: 20 more units, 0.5 mA, in codes 2, 3, 6 and 7} 100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M13[1:0] L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=boost1}
C {lab_pin.sym} -20 460 0 0 {name=l52 lab=bias_tail}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l54 lab=vss}
T {b1 boost switch: the same for the b1 units at 0.5 mA} 100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M14 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=boost1}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=vss}
