rubvco prescaler division at the band edges

.param vdd=1.8 fin=2.1e9 amp=0.3
.csparam vdd={vdd}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rubvco_buffer.spice
.include ../spice/rubvco_prescaler.spice

* supplies and bias reference
Vdd vdd 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vss vss 0 0
Iref vdd bias_n 100u
XMref bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* tank at the smallest swing, 0.6 V peak differential
Vtp src_p 0 dc {vdd} sin({vdd} {amp} {fin})
Vtn src_n 0 dc {vdd} sin({vdd} {-amp} {fin})
Rsp src_p tank_p 50
Rsn src_n tank_n 50
Xbuf tank_p tank_n lo_p lo_n bias_n vdd vss rubvco_buffer

* mixer switching quad and wire as the LO load
XMq1 if_p lo_p rf_p vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMq2 if_n lo_n rf_p vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMq3 if_p lo_n rf_n vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMq4 if_n lo_p rf_n vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Rrf_p rf_p vss 1k
Rrf_n rf_n vss 1k
Rif_p vdd if_p 1k
Rif_n vdd if_n 1k
Cw_p lo_p vss 50f
Cw_n lo_n vss 50f

* prescaler with a logic input as its load
Xpre lo_p lo_n clk_div bias_n vdd_pre vss rubvco_prescaler
Cdiv clk_div vss 10f

.control
set num_threads=1
save v(clk_div) v(lo_p) v(lo_n) i(vpre)
let half = vdd/2
let failed = 0

foreach fin 2.1e9 2.95e9
  alterparam fin=$fin
  reset

  * run past the coupling settling, then eight output cycles
  let period = 16/$fin
  let stop = 30e-9 + 9.5*period
  tran 2p $&stop 0 10p

  * time eight whole output cycles
  let first = 0
  let last = 0
  meas tran first when v(clk_div)=$&half rise=1 td=30n
  meas tran last when v(clk_div)=$&half rise=9 td=30n
  if first <= 0 | last <= first
    echo "error: clk_div edges missing at $fin Hz"
    let failed = 1
  else
    let ratio = (last - first)*$fin/8
    let supply = -1
    meas tran supply avg i(vpre) from=$&first to=$&last
    let lo_diff = v(lo_p) - v(lo_n)
    let lo_vpp = -1
    meas tran lo_vpp pp lo_diff from=$&first to=$&last
    if supply >= 0 | lo_vpp < 0
      echo "error: current or swing measure failed at $fin Hz"
      let failed = 1
    else
      let current = -supply*1e3
      if $fin < 2.5e9
        echo "div_ratio_low = $&ratio"
        echo "lo_vpp_low = $&lo_vpp"
        echo "i_prescaler_ma = $&current"
      else
        echo "div_ratio_high = $&ratio"
        echo "lo_vpp_high = $&lo_vpp"
        echo "i_prescaler_high_ma = $&current"
      end
    end
  end
end
if failed
  echo "error: prescaler_div incomplete"
end
.endc
.end
