rubvco model characterisation, secondary side
* One bank at each band code, each driven with a differential sine around
* vtune, as the secondary centre tap sets it. The fundamental current over
* the swing gives the large-signal capacitance and conductance that the
* model interpolates in vtune and in secondary amplitude.
.include header.spice
.include netlist.spice
.param amp=0.9 freq=2.44e9 vtune=0.8

Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}

* differential drive around vtune through 1 ohm
.subckt model_drive p n ct amp=0.9 freq=2.44e9
Vp dp ct sin(0 {amp/2} {freq})
Vn dn ct sin(0 {-amp/2} {freq})
Rp dp p 1
Rn dn n 1
.ends

* bank with its code from a logic output impedance
.subckt model_bank p n vdd b0v=0 b1v=0 b2v=0
Vb0 b0_src 0 {b0v}
Rb0 b0_src b0 1k
Vb1 b1_src 0 {b1v}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {b2v}
Rb2 b2_src b2 1k
Xbank p n b0 b1 b2 vdd 0 rubvco_bank
.ends

Xdrive0 p0 n0 vtune model_drive amp={amp} freq={freq}
Xbank0 p0 n0 vdd model_bank b0v=0 b1v=0 b2v=0
Xdrive1 p1 n1 vtune model_drive amp={amp} freq={freq}
Xbank1 p1 n1 vdd model_bank b0v={vdd} b1v=0 b2v=0
Xdrive2 p2 n2 vtune model_drive amp={amp} freq={freq}
Xbank2 p2 n2 vdd model_bank b0v=0 b1v={vdd} b2v=0
Xdrive3 p3 n3 vtune model_drive amp={amp} freq={freq}
Xbank3 p3 n3 vdd model_bank b0v={vdd} b1v={vdd} b2v=0
Xdrive4 p4 n4 vtune model_drive amp={amp} freq={freq}
Xbank4 p4 n4 vdd model_bank b0v=0 b1v=0 b2v={vdd}
Xdrive5 p5 n5 vtune model_drive amp={amp} freq={freq}
Xbank5 p5 n5 vdd model_bank b0v={vdd} b1v=0 b2v={vdd}
Xdrive6 p6 n6 vtune model_drive amp={amp} freq={freq}
Xbank6 p6 n6 vdd model_bank b0v=0 b1v={vdd} b2v={vdd}
Xdrive7 p7 n7 vtune model_drive amp={amp} freq={freq}
Xbank7 p7 n7 vdd model_bank b0v={vdd} b1v={vdd} b2v={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Five cycles at 2.44 GHz settle the drive; the fit takes the last two.
* A supply or temperature step (step_run set) needs only the amplitude that
* the bank's slopes are taken at.
if $?step_run
  set amps = ( 0.9 )
else
  set amps = ( 0.4 0.9 1.4 )
end
foreach mv 200 400 600 800 1000 1200 1400
  alterparam vtune = $mv/1000
  foreach amp $amps
    alterparam amp=$amp
    reset
    tran 2p 2.05n 0 2p
    let v0 = v(p0) - v(n0)
    let i0 = -(i(v.xdrive0.vp) - i(v.xdrive0.vn))/2
    let v1 = v(p1) - v(n1)
    let i1 = -(i(v.xdrive1.vp) - i(v.xdrive1.vn))/2
    let v2 = v(p2) - v(n2)
    let i2 = -(i(v.xdrive2.vp) - i(v.xdrive2.vn))/2
    let v3 = v(p3) - v(n3)
    let i3 = -(i(v.xdrive3.vp) - i(v.xdrive3.vn))/2
    let v4 = v(p4) - v(n4)
    let i4 = -(i(v.xdrive4.vp) - i(v.xdrive4.vn))/2
    let v5 = v(p5) - v(n5)
    let i5 = -(i(v.xdrive5.vp) - i(v.xdrive5.vn))/2
    let v6 = v(p6) - v(n6)
    let i6 = -(i(v.xdrive6.vp) - i(v.xdrive6.vn))/2
    let v7 = v(p7) - v(n7)
    let i7 = -(i(v.xdrive7.vp) - i(v.xdrive7.vn))/2
    wrdata model_bank_{$mv}_{$amp}.txt v0 i0 v1 i1 v2 i2 v3 i3 v4 i4 v5 i5 v6 i6 v7 i7
    echo "model bank characterisation at vtune $mv mV, $amp V done"
    destroy all
  end
end
quit
.endc
.end
