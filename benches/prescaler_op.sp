rubvco prescaler operating point with a static input
.include ../build/netlist/rubvco_bias.spice
.include ../build/netlist/rubvco_buffer.spice
.include ../spice/rubvco_prescaler.spice
.include bench_sources.spice
.param vtune_mv=800
.csparam vdd={vdd}

* prescaler on a supply of its own to read its current
Vpre vdd_pre 0 {vdd}

* bias from the reference current
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias

* tank at its DC level, then a dying 2.4 GHz swing
* Each side is driven through 150 ohm, half the parallel resistance of the
* primary at the lowest band, where a dead band is most likely.
Vtank_p src_p 0 dc {vdd} sin({vdd} 0.3 2.4e9 0 3e7)
Vtank_n src_n 0 dc {vdd} sin({vdd} -0.3 2.4e9 0 3e7)
Rtank_p src_p tank_p 150
Rtank_n src_n tank_n 150
Xbuffer tank_p tank_n lo_p lo_n bias_n vdd 0 rubvco_buffer

* prescaler with the counter clock buffer as its load
Xpre lo_p lo_n clk_div bias_n vdd_pre 0 rubvco_prescaler
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

* trip probe across the converter input, zero outside the trip sweep
Itrip xpre.conv_n xpre.conv_p dc 0

* start each latch in a held state
* A static clock pair has a symmetric, metastable solution as well, and the
* operating point can land on it without these.
.nodeset v(xpre.quad_p)=1.6 v(xpre.quad_n)=1.2 v(xpre.div1_p)=1.6 v(xpre.div1_n)=1.2
.nodeset v(xpre.unused_p)=1.6 v(xpre.unused_n)=1.2 v(xpre.div2_p)=1.6 v(xpre.div2_n)=1.2

.control
set num_threads=1
let failed = 0
let half = vdd/2

* solve the operating point with the input static
op

* find the least Vds - Vdsat in the latches and the converter
* The converter's output branch (xconv.xm2, xconv.xm4) is left out. Any
* static input offset drives that high-gain node to a rail, so one of the two
* is in triode by design.
let headroom = 10
foreach dev xdiv1.xm1 xdiv1.xm2 xdiv1.xm3 xdiv1.xm4 xdiv1.xm5 xdiv1.xm6 xdiv1.xm7 xdiv1.xm8 xdiv1.xm9 xdiv1.xm10 xdiv1.xm11 xdiv1.xm12 xdiv1.xm13 xdiv1.xm14 xdiv1.xm15 xdiv1.xm16 xdiv2.xm1 xdiv2.xm2 xdiv2.xm3 xdiv2.xm4 xdiv2.xm5 xdiv2.xm6 xdiv2.xm7 xdiv2.xm8 xdiv2.xm9 xdiv2.xm10 xdiv2.xm11 xdiv2.xm12 xdiv2.xm13 xdiv2.xm14 xdiv2.xm15 xdiv2.xm16 xconv.xm1 xconv.xm5
  set probe = "@m.xpre.{$dev}.msky130_fd_pr__nfet_01v8"
  let margin = {$probe}[vds] - {$probe}[vdsat]
  echo "$dev margin $&margin"
  if margin < headroom
    let headroom = margin
  end
end
set probe = "@m.xpre.xconv.xm3.msky130_fd_pr__pfet_01v8"
let margin = abs({$probe}[vds]) - abs({$probe}[vdsat])
echo "xconv.xm3 margin $&margin"
if margin < headroom
  let headroom = margin
end
let headroom_mv = headroom*1e3
echo "headroom_mv = $&headroom_mv"

* report the parked clock pairs and converter
let stage1_offset_mv = (v(xpre.clk1_p) - v(xpre.clk1_n))*1e3
let stage2_offset_mv = (v(xpre.clk2_p) - v(xpre.clk2_n))*1e3
let conv_offset_mv = (v(xpre.conv_n) - v(xpre.conv_p))*1e3
let conv_amp_v = v(xpre.xconv.amp)
let conv_out_v = v(xpre.cmos)
let half_out_v = v(xpre.half)
echo "stage1_offset_mv = $&stage1_offset_mv"
echo "stage2_offset_mv = $&stage2_offset_mv"
echo "conv_offset_mv = $&conv_offset_mv"
echo "conv_amp_v = $&conv_amp_v"
echo "conv_out_v = $&conv_out_v"
echo "half_out_v = $&half_out_v"
set conv_offset = $&conv_offset_mv

* sweep the probe to find the converter trip point
dc Itrip 0 10u 10n
let conv_in = (v(xpre.conv_n) - v(xpre.conv_p))*1e3
let trip = 1e9
meas dc trip find conv_in when v(xpre.cmos)=half
if trip > 1e8
  echo "error: the converter never tripped"
  let failed = 1
else
  let conv_trip_mv = trip
  let conv_margin_mv = $conv_offset - conv_trip_mv
  echo "conv_trip_mv = $&conv_trip_mv"
  echo "conv_margin_mv = $&conv_margin_mv"
end

* let the input swing die out and watch the divider stop
save v(clk_div) v(xpre.cmos) v(xpre.conv_p) v(xpre.conv_n) i(vpre)
tran 10p 300n 0 20p
let moving = -1
let still = -1
meas tran moving pp v(clk_div) from=5n to=30n
meas tran still pp v(clk_div) from=200n to=300n
let conv_in = v(xpre.conv_n) - v(xpre.conv_p)
let conv_in_min = -1
meas tran conv_in_min min conv_in from=200n to=300n
let conv_out_max = -1
meas tran conv_out_max max v(xpre.cmos) from=200n to=300n
let idle = 1
meas tran idle avg i(vpre) from=200n to=300n
if moving < 0.8*vdd | still < 0 | conv_in_min < 0 | conv_out_max < 0 | idle > 0
  echo "error: static transient measures failed or the divider never ran"
  let failed = 1
else
  let static_clk_div_pp_mv = still*1e3
  let static_conv_in_mv = conv_in_min*1e3
  let i_static_ma = -idle*1e3
  echo "static_clk_div_pp_mv = $&static_clk_div_pp_mv"
  echo "static_conv_in_mv = $&static_conv_in_mv"
  echo "static_conv_out_v = $&conv_out_max"
  echo "i_static_ma = $&i_static_ma"
end

if failed
  echo "error: prescaler_op incomplete"
end
.endc
.end
