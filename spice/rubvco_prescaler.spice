* rubvco prescaler

.include ../build/netlist/rubvco_cmldiv.spice
.include ../build/netlist/rubvco_cml2cmos.spice
.include ../build/netlist/rubvco_tspc.spice

.subckt rubvco_prescaler in_p in_n clk_div bias_n vdd vss

* couple the buffer into the first stage
XC1 in_p clk1_p sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC2 in_n clk1_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1

* rebias the first stage clock pair
* The divider sets clk1_p about 60 mV above clk1_n. With a static input the
* first stage then holds its state instead of free-running as a ring.
XR1 vdd ref1_p vss sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1
XR2 ref1_p ref1_n vss sky130_fd_pr__res_high_po W=0.35 L=8 mult=1 m=1
XR3 ref1_n vss vss sky130_fd_pr__res_high_po W=0.35 L=63 mult=1 m=1
XR4 ref1_p clk1_p vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1
XR5 ref1_n clk1_n vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1

* divide by 2 twice
Xdiv1 clk1_p clk1_n div1_p div1_n quad_p quad_n bias_n vdd vss rubvco_cmldiv

* couple the first stage into the second
* A direct connection would put the second clock pair at the data pair level
* and leave it in triode, so it is rebiased like the first stage.
XC3 div1_p clk2_p sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC4 div1_n clk2_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XR6 vdd ref2_p vss sky130_fd_pr__res_high_po W=0.35 L=30 mult=1 m=1
XR7 ref2_p ref2_n vss sky130_fd_pr__res_high_po W=0.35 L=8 mult=1 m=1
XR8 ref2_n vss vss sky130_fd_pr__res_high_po W=0.35 L=63 mult=1 m=1
XR9 ref2_p clk2_p vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1
XR10 ref2_n clk2_n vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1

Xdiv2 clk2_p clk2_n div2_p div2_n unused_p unused_n bias_n vdd vss rubvco_cmldiv

* couple the second stage into the converter
* in_p of the converter sits above in_n, so a dead input parks the converter
* output high and leaves the first flip-flop with a driven output.
XC5 div2_p conv_p sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XC6 div2_n conv_n sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
XR11 vdd ref3_p vss sky130_fd_pr__res_high_po W=0.35 L=29 mult=1 m=1
XR12 ref3_p ref3_n vss sky130_fd_pr__res_high_po W=0.35 L=4 mult=1 m=1
XR13 ref3_n vss vss sky130_fd_pr__res_high_po W=0.35 L=64 mult=1 m=1
XR14 ref3_n conv_p vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1
XR15 ref3_p conv_n vss sky130_fd_pr__res_high_po W=0.35 L=43 mult=1 m=1

Xconv conv_p conv_n cmos bias_n vdd vss rubvco_cml2cmos

* divide by 2 twice in CMOS
Xtspc1 cmos half vdd vss rubvco_tspc
Xtspc2 half clk_div vdd vss rubvco_tspc

.ends rubvco_prescaler
