rubvco model characterisation, primary side
* The enabled core (one copy for each tail state b1 b2 = 00, 10, 01, 11) and
* the primary loads (buffer with the LO load, prescaler with the clk_div
* load) are each driven with a differential sine around vdd at the primary
* amplitudes that the model interpolates between. The fundamental current
* gives each block's large-signal capacitance and conductance, and its mean
* gives the tail current. A replica of each core state into an AC short gives
* the differential noise current and the noise on its tail gate, and a 10 nA
* step into each tail gate gives the tail gm. These two set the bias-line
* term of the phase noise.
.include header.spice
.include netlist.spice
.include levels.spice
.include kit_cells.spice
.include lo_load.spice
.param amp=0.8 freq=2.44e9 tail_step_na=0

Vdd vdd 0 {vdd}

* differential drive around vdd through 1 ohm
.subckt model_drive p n vdd amp=0.8 freq=2.44e9
Vp dp vdd sin(0 {amp/2} {freq})
Vn dn vdd sin(0 {-amp/2} {freq})
Rp dp p 1
Rn dn n 1
.ends

* enabled core with its own bias, tail state set by b1 and b2
* Istep lifts the tail gate through the filter resistor for the tail gm.
.subckt model_core p n vdd b1v=0 b2v=0
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias
Istep 0 bias_tail dc {tail_step_na*1e-9}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb1 b1_src 0 {b1v}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {b2v}
Rb2 b2_src b2 1k
Xcore p n bias_tail en b2 b1 vdd 0 rubvco_core
.ends

* replica core into an AC short, sensed as (i_p - i_n)/2
.subckt model_core_noise sense vdd b1v=0 b2v=0
Iref vdd ibias_src 100u
Rref ibias_src ibias 1k
Xbias ibias bias_tail bias_n vdd 0 rubvco_bias
Ven en_src 0 {vdd}
Ren en_src en 1k
Vb1 b1_src 0 {b1v}
Rb1 b1_src b1 1k
Vb2 b2_src 0 {b2v}
Rb2 b2_src b2 1k
Xcore p n bias_tail en b2 b1 vdd 0 rubvco_core
Vshort_p vdd p 0
Vshort_n vdd n 0
Hsense_p sense mid Vshort_p 0.5
Hsense_n mid 0 Vshort_n -0.5
Rsense sense 0 1e12
.ends

Xdrive0 p0 n0 vdd model_drive amp={amp} freq={freq}
Xcore0 p0 n0 vdd model_core b1v=0 b2v=0
Xdrive1 p1 n1 vdd model_drive amp={amp} freq={freq}
Xcore1 p1 n1 vdd model_core b1v={vdd} b2v=0
Xdrive2 p2 n2 vdd model_drive amp={amp} freq={freq}
Xcore2 p2 n2 vdd model_core b1v=0 b2v={vdd}
Xdrive3 p3 n3 vdd model_drive amp={amp} freq={freq}
Xcore3 p3 n3 vdd model_core b1v={vdd} b2v={vdd}

* buffer, LO load and prescaler as in the macro
Xdrive_load pl nl vdd model_drive amp={amp} freq={freq}
Iref_load vdd ibias_load_src 100u
Rref_load ibias_load_src ibias_load 1k
Xbias_load ibias_load bias_tail_load bias_n_load vdd 0 rubvco_bias
Xbuffer pl nl lo_p lo_n bias_n_load vdd 0 rubvco_buffer
Xprescaler lo_p lo_n clk_div bias_n_load vdd 0 rubvco_prescaler
Vmix_drain mix_drain 0 1.2
Vmix_source mix_source 0 0.4
Imix_gate mix_drain mix_gate 20u
XMmix_replica mix_gate mix_gate mix_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cmix_gate mix_gate 0 1p
Xlo_load lo_p lo_n mix_gate mix_drain mix_source rubvco_lo_load
Xclock_load clk_div 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_2
Cclk_div clk_div 0 10f
Cclk_buffered clk_buffered 0 10f

* noise replicas and the reference source that .noise needs
Xnoise0 sense0 vdd model_core_noise b1v=0 b2v=0
Xnoise1 sense1 vdd model_core_noise b1v={vdd} b2v=0
Xnoise2 sense2 vdd model_core_noise b1v=0 b2v={vdd}
Xnoise3 sense3 vdd model_core_noise b1v={vdd} b2v={vdd}
Iref_noise 0 noise_ref dc 0 ac 1
Rref_noise noise_ref 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* drive every block at each amplitude, then at the middle one with the tail gates stepped
* Six cycles at 2.44 GHz settle the drive; the fit takes the last two. A
* supply or temperature step (step_run set) needs neither the tail step nor
* the noise runs.
set amps = ( 0.4 0.8 1.2 )
if $?step_run
  set steps = ( 0 )
else
  set steps = ( 0 10 )
end
foreach step_na $steps
  alterparam tail_step_na=$step_na
  foreach amp $amps
    alterparam amp=$amp
    reset
    tran 2p 2.46n 0 2p
    let v0 = v(p0) - v(n0)
    let i0 = -(i(v.xdrive0.vp) - i(v.xdrive0.vn))/2
    let d0 = -(i(v.xdrive0.vp) + i(v.xdrive0.vn))
    let g0 = v(xcore0.bias_tail)
    let v1 = v(p1) - v(n1)
    let i1 = -(i(v.xdrive1.vp) - i(v.xdrive1.vn))/2
    let d1 = -(i(v.xdrive1.vp) + i(v.xdrive1.vn))
    let g1 = v(xcore1.bias_tail)
    let v2 = v(p2) - v(n2)
    let i2 = -(i(v.xdrive2.vp) - i(v.xdrive2.vn))/2
    let d2 = -(i(v.xdrive2.vp) + i(v.xdrive2.vn))
    let g2 = v(xcore2.bias_tail)
    let v3 = v(p3) - v(n3)
    let i3 = -(i(v.xdrive3.vp) - i(v.xdrive3.vn))/2
    let d3 = -(i(v.xdrive3.vp) + i(v.xdrive3.vn))
    let g3 = v(xcore3.bias_tail)
    let vl = v(pl) - v(nl)
    let il = -(i(v.xdrive_load.vp) - i(v.xdrive_load.vn))/2
    if $step_na = 0
      wrdata model_primary_{$amp}.txt v0 i0 d0 g0 v1 i1 d1 g1 v2 i2 d2 g2 v3 i3 d3 g3 vl il
    else
      wrdata model_primary_step.txt v0 i0 d0 g0 v1 i1 d1 g1 v2 i2 d2 g2 v3 i3 d3 g3 vl il
    end
    echo "model primary characterisation at $amp V, tail step $step_na nA done"
    destroy all
  end
  set amps = ( 0.8 )
end
alterparam tail_step_na=0

* noise current of each enabled core state, and the noise on its tail gate
* KLU breaks .noise, so the default sparse solver is kept here.
if $?step_run
  echo "model noise runs left out at a supply or temperature step"
else
  foreach state 0 1 2 3
    reset
    noise v(sense$state) Iref_noise lin 11 2.0e9 3.0e9
    setplot noise1
    let si = onoise_spectrum
    wrdata model_noise_{$state}.txt si
    destroy all
    noise v(xnoise{$state}.bias_tail) Iref_noise lin 3 0.9e6 1.1e6
    setplot noise1
    let vn = onoise_spectrum
    wrdata model_bias_noise_{$state}.txt vn
    destroy all
  end
end
echo "model core noise done"
quit
.endc
.end
