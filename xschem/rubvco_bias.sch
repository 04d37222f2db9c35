v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rubvco bias} -380 -360 0 0 0.5 0.5 {}
T {reference: 4 units of W=8 L=1 at 25 uA each, gate is bias_n for every sink} 100 -220 0 0 0.2 0.2 {}
T {input resistor: keeps the reference pin off the sink gate charge} 100 -260 0 0 0.2 0.2 {}
T {filter resistor: about 500 kohm, corner near 25 kHz, so its own noise on the tail gate at 1 MHz is near 2.2 nV/rtHz, which keeps the bias-line term of the phase noise under the core's at ff_hot} 100 -60 0 0 0.2 0.2 {}
T {filter capacitor: 3.2 pF, about 12.7 pF with the tail gates, time constant near 6.4 us} 400 -100 0 0 0.2 0.2 {}
C {ipin.sym} -360 -280 0 0 {name=p1 lab=ibias}
C {opin.sym} -360 -250 0 0 {name=p2 lab=bias_tail}
C {opin.sym} -360 -220 0 0 {name=p3 lab=bias_n}
C {iopin.sym} -360 -190 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=bias_n}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=bias_n}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=bias_n}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l8 lab=bias_n}
C {lab_pin.sym} 0 30 0 0 {name=l9 lab=bias_tail}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=bias_tail}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=vss}
