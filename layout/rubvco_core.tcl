# rubvco_core layout

# Coordinates are in um, with the origin at the centre of the pair. The
# script runs in build/layout and writes rubvco_core.gds there.
drc off
cellname rename (UNNAMED) rubvco_core

# paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a via stack over one rectangle, from metal $lo up to metal $hi
proc stack {lo hi x1 y1 x2 y2} {
    set cuts {0 mcon 1 via1 2 via2 3 via3}
    for {set m $lo} {$m < $hi} {incr m} {
        rect [dict get $cuts $m] $x1 $y1 $x2 $y2
    }
}

# generate a kit device once and return its cell name
proc device {type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type tmp {*}$args
    select cell tmp
    set def [instance list celldef tmp]
    delete
    return $def
}

# place a copy of a device with its origin at x y
proc place {def x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
}

# draw a substrate tap ring with metal 1 on it, inner edges at x1 y1 x2 y2
proc ring {x1 y1 x2 y2} {
    set a [expr {$x1-0.17}]
    set b [expr {$y1-0.17}]
    set c [expr {$x2+0.17}]
    set d [expr {$y2+0.17}]
    foreach {u1 v1 u2 v2 side} [list $a $b $c $y1 h $a $y2 $c $d h \
            $a $b $x1 $d v $x2 $b $c $d v] {
        rect psd $u1 $v1 $u2 $v2
        rect li $u1 $v1 $u2 $v2
        rect m1 [expr {$u1-0.03}] [expr {$v1-0.03}] [expr {$u2+0.03}] [expr {$v2+0.03}]
        if {$side eq "h"} {
            set u1 [expr {$u1+0.4}]
            set u2 [expr {$u2-0.4}]
        } else {
            set v1 [expr {$v1+0.4}]
            set v2 [expr {$v2-0.4}]
        }
        rect psc $u1 $v1 $u2 $v2
        rect mcon $u1 $v1 $u2 $v2
    }
}

# State the current of a strip or via array for layout/current_density.py:
# the box holds the strip's narrowest stretch (flow x or y) or the cuts
# (flow -), and the current is in mA of the nets all, tail, boost and boost1
# at code 7.
set em [open rubvco_core.em w]
puts $em "# rubvco_core tail-current path, written by layout/rubvco_core.tcl"
proc carries {name layer x1 y1 x2 y2 flow current} {
    global em
    puts $em [format "%s %s %.3f %.3f %.3f %.3f %s %s" $name $layer $x1 $y1 $x2 $y2 $flow $current]
}

# connect a source or drain strip at x to metal 2 between y1 and y2
proc tap_strip {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# Matching. The pair M1 (A) and M2 (B) is split into four nf=4 devices
# each, in the common-centroid order A B B A A B B A in one diffusion with a
# shorted two-finger dummy at each end, so both halves see the same
# gradients and edges. The outer strips of every device are the shared
# source, so each device puts only two drain strips on its tank net. Both
# tank nets get the same drain track, teeth and jumpers in the row, and
# beyond it the same band, riser and half of the primary MIM. The 18 tail
# and boost units are matched in one array (see below).

# place the pair row and its tap ring
set pair [device nfet_01v8 w 4 l 0.15 nf 4 guard 0]
set pair_dummy [device nfet_01v8 w 4 l 0.15 nf 2 guard 0]
proc sx {i} { expr {-7.68 + 0.48*$i} }
proc pair_type {k} { expr {$k in {0 3 4 7} ? "A" : "B"} }
for {set k 0} {$k < 8} {incr k} {
    place $pair [expr {-6.72 + 1.92*$k}] 0
}
place $pair_dummy -8.16 0
place $pair_dummy 8.16 0
ring -9.2 -3.0 9.2 3.0

# collect the common source and take it out at both ends
rect m2 -12.0 -0.9 12.0 0.9
foreach i {-2 -1 33 34} { tap_strip [sx $i] -0.75 0.75 }
for {set i 0} {$i <= 32} {incr i 2} { tap_strip [sx $i] -0.75 0.75 }
rect m2 -12.0 -8.0 -9.8 5.5
rect m2 9.8 -8.0 12.0 5.5
rect m2 -12.0 -8.0 12.0 -6.0
carries common_left met2 -12.2 -5.0 -9.6 -1.0 y all
carries common_right met2 9.6 -5.0 12.2 -1.0 y all
carries common_bus met2 -3.0 -8.2 -2.0 -5.8 x all
for {set i 0} {$i <= 32} {incr i 2} {
    carries pair_source_$i.via1 via [expr {[sx $i]-0.2}] -0.8 [expr {[sx $i]+0.2}] 0.8 - all/16
    carries pair_source_$i.m1 met1 [expr {[sx $i]-0.2}] 0.85 [expr {[sx $i]+0.2}] 1.9 y all/16
}

# connect the drains to the tank tracks, metal 2 and 3 in parallel
rect m2 [expr {[sx 1]-0.2}] 1.05 [expr {[sx 31]+0.2}] 1.85
rect m2 [expr {[sx 1]-0.2}] -1.85 [expr {[sx 31]+0.2}] -1.05
rect m3 -14.1 1.05 7.6 1.85
rect m3 -7.6 -1.85 14.1 -1.05
for {set i 1} {$i < 32} {incr i 2} {
    set x [sx $i]
    if {[pair_type [expr {$i / 4}]] eq "A"} {
        tap_strip $x 1.15 1.75
        set side 1
    } else {
        tap_strip $x -1.75 -1.15
        set side -1
    }
    rect via2 [expr {$x-0.14}] 1.15 [expr {$x+0.14}] 1.75
    rect via2 [expr {$x-0.14}] -1.75 [expr {$x+0.14}] -1.15

    # each drain strip carries two fingers, on average half the time
    carries pair_drain_$i.via1 via [expr {$x-0.2}] [expr {min(1.1*$side, 1.8*$side)}] [expr {$x+0.2}] [expr {max(1.1*$side, 1.8*$side)}] - all/16
    carries pair_drain_$i.via2 via2 [expr {$x-0.2}] [expr {min(1.1*$side, 1.8*$side)}] [expr {$x+0.2}] [expr {max(1.1*$side, 1.8*$side)}] - all/16
    carries pair_drain_$i.m1 met1 [expr {$x-0.2}] [expr {min(-0.9*$side, 1.0*$side)}] [expr {$x+0.2}] [expr {max(-0.9*$side, 1.0*$side)}] y all/16
}
carries tank_p_track met3 -9.0 1.0 -8.0 1.9 x all/2
carries tank_n_track met3 8.0 -1.9 9.0 -1.0 x all/2

# cross-couple the gates through metal 3 teeth and metal 4 jumpers
for {set k 0} {$k < 8} {incr k} {
    set x [expr {-6.72 + 1.92*$k}]
    rect m1 [expr {$x-0.385}] 2.16 [expr {$x+0.865}] 2.66
    rect m1 [expr {$x-0.865}] -2.66 [expr {$x+0.385}] -2.16
    rect m2 [expr {$x-0.385}] 2.16 [expr {$x+0.865}] 2.66
    rect m2 [expr {$x-0.865}] -2.66 [expr {$x+0.385}] -2.16
    stack 1 3 [expr {$x-0.33}] 2.27 [expr {$x+0.81}] 2.55
    stack 1 3 [expr {$x-0.81}] -2.55 [expr {$x+0.33}] -2.27
    if {[pair_type $k] eq "A"} {
        # A: tooth down to tank_n, jumper from the top bar
        rect m3 [expr {$x-0.865}] -3.5 [expr {$x+0.385}] -1.05
        rect m3 [expr {$x-0.385}] 2.16 [expr {$x+0.865}] 2.66
        rect via3 [expr {$x-0.02}] 2.25 [expr {$x+0.62}] 2.57
        rect m4 [expr {$x-0.1}] -1.85 [expr {$x+0.7}] 2.66
        rect via3 [expr {$x-0.02}] -1.75 [expr {$x+0.62}] -1.15
    } else {
        # B: tooth up to tank_p, jumper from the bottom bar
        rect m3 [expr {$x-0.385}] 1.05 [expr {$x+0.865}] 3.5
        rect m3 [expr {$x-0.865}] -2.66 [expr {$x+0.385}] -2.16
        rect via3 [expr {$x-0.62}] -2.57 [expr {$x+0.02}] -2.25
        rect m4 [expr {$x-0.7}] -2.66 [expr {$x+0.1}] 1.85
        rect via3 [expr {$x-0.62}] 1.15 [expr {$x+0.02}] 1.75
    }
}

# tie the dummy gates to the common track
foreach x {-8.4 7.92} {
    rect m1 [expr {$x-0.145}] -2.55 [expr {$x+0.145}] -2.16
    rect via1 [expr {$x-0.13}] -2.51 [expr {$x+0.13}] -2.25
    rect m2 [expr {$x-0.13}] -2.57 [expr {$x+0.13}] -0.9
}
foreach x {-7.92 8.4} {
    rect m1 [expr {$x-0.145}] 2.16 [expr {$x+0.145}] 2.55
    rect via1 [expr {$x-0.13}] 2.25 [expr {$x+0.13}] 2.51
    rect m2 [expr {$x-0.13}] 0.9 [expr {$x+0.13}] 2.57
}

# Tank nets leave the row on 2 um bands of metal 3, tank_p above and
# tank_n below, and rise on mirrored risers of metal 3 and 4 (tank_p left,
# tank_n right), each 2 um wide, from the lower band to the ports. The
# common verticals reach above the upper band, so each band crosses one.
rect m3 -14.1 3.3 9.4 5.3
rect m3 -9.4 -5.3 14.1 -3.3
foreach {x1 x2} {-14.1 -12.1 12.1 14.1} {
    rect m3 $x1 -5.3 $x2 36.1
    rect m4 $x1 -5.3 $x2 36.1
    rect via3 [expr {$x1+0.1}] -5.2 [expr {$x2-0.1}] 36.0
}
carries tank_p_riser met4 -14.3 10.0 -11.9 25.0 y all/2
carries tank_n_riser met4 11.9 10.0 14.3 25.0 y all/2

# Place the primary MIM as two halves connected anti-parallel, the lower
# one with its top plate on tank_p and the upper one turned over, so each
# tank net has one bottom plate. Straps on metal 3 take a bottom plate to
# its riser, and straps on metal 4 a top plate.
set mim [device cap_mim_m3_1 w 20 l 13.23]
place $mim 0 13.4
getcell $mim 180 child 0 0 parent 0um 28.6um
rect m3 10.5 8.4 12.2 18.4
rect m4 -12.2 8.4 -10.3 18.4
rect m3 -12.2 23.6 -10.5 33.6
rect m4 10.3 23.6 12.2 33.6

# Steering row: M4 (en_b, left) and M3 (en, right) share one 32-finger
# diffusion, with the boost switches M14 and M9 to the right. Each source
# and drain strip carries at most two fingers' share (all/8 in M3 and M4,
# boost/2 in M9) through 7 via1 cuts along its length into a metal 2 strap
# of 0.34 um, and each strap lands on its band with 2 via2 cuts. Tail straps
# run down to the tail band, vdd and boost straps up to their bands, and the
# common straps straight up into the common bus under the pair. The gate
# bars of every device close in a loop at its end, where a stack lifts the
# gate to metal 4.
set ys -12.0
set steer [device nfet_01v8 w 2.5 l 0.15 nf 32 guard 0]
set switch2 [device nfet_01v8 w 2.5 l 0.15 nf 2 guard 0]
set switch4 [device nfet_01v8 w 2.5 l 0.15 nf 4 guard 0]
place $steer 1.68 $ys
place $switch2 16.5 $ys
place $switch4 19.5 $ys
ring -9.2 [expr {$ys-3.6}] 21.8 [expr {$ys+4.0}]

# lift a gate loop to metal 4
proc gate_tap {x y} {
    rect m1 [expr {$x-0.2}] [expr {$y-0.35}] [expr {$x+0.2}] [expr {$y+0.35}]
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    }
    stack 1 4 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# join the gate pads of fingers first to last in a loop closed at x_loop
proc gate_loop {xc nf first last x_loop} {
    global ys
    set g0 [expr {$xc - 0.24*($nf-1)}]
    foreach parity {0 1} sign {-1 1} {
        set k1 [expr {$first + (($first + $parity) % 2)}]
        set k2 [expr {$last - (($last + $parity) % 2)}]
        set xa [expr {$g0 + 0.48*$k1 - 0.145}]
        set xb [expr {$g0 + 0.48*$k2 + 0.145}]
        set y1 [expr {$ys + $sign*1.41}]
        set y2 [expr {$ys + $sign*1.64}]
        rect m1 [expr {min($xa, $x_loop-0.2)}] [expr {min($y1,$y2)}] [expr {max($xb, $x_loop+0.2)}] [expr {max($y1,$y2)}]
    }
    rect m1 [expr {$x_loop-0.2}] [expr {$ys-1.64}] [expr {$x_loop+0.2}] [expr {$ys+1.64}]
    gate_tap $x_loop $ys
}

# strap a strip in metal 2 from the diffusion to a band, via2 on the band
proc strap {x net y_end band1 band2} {
    global ys
    rect m1 [expr {$x-0.13}] [expr {$ys-1.19}] [expr {$x+0.13}] [expr {$ys+1.19}]
    rect via1 [expr {$x-0.13}] [expr {$ys-1.13}] [expr {$x+0.13}] [expr {$ys+1.13}]
    rect m2 [expr {$x-0.17}] [expr {min($ys-1.19, $y_end)}] [expr {$x+0.17}] [expr {max($ys+1.19, $y_end)}]
    if {$band1 ne ""} {
        rect via2 [expr {$x-0.14}] [expr {$band1+0.1}] [expr {$x+0.14}] [expr {$band2-0.1}]
    }
}

# State a strip's current: its via1 cuts, and the strap and via2 cuts
# between the strip and its band.
proc strap_current {name x current y1 y2 band1 band2} {
    global ys
    carries $name.via1 via [expr {$x-0.2}] [expr {$ys-1.2}] [expr {$x+0.2}] [expr {$ys+1.2}] - $current
    carries $name.strap met2 [expr {$x-0.24}] $y1 [expr {$x+0.24}] $y2 y $current
    if {$band1 ne ""} {
        carries $name.via2 via2 [expr {$x-0.2}] $band1 [expr {$x+0.2}] $band2 - $current
    }
}

# bands: tail below the row, vdd, boost and boost1 above it
set tail_band [list [expr {$ys-3.3}] [expr {$ys-2.3}]]
set vdd_band [list [expr {$ys+2.3}] [expr {$ys+3.3}]]
set boost_band [list [expr {$ys+2.3}] [expr {$ys+3.3}]]
set boost1_band [list [expr {$ys+3.6}] [expr {$ys+4.5}]]

# strap the steering strips: even to tail, odd to vdd (M4) or common (M3)
for {set i 0} {$i <= 32} {incr i} {
    set x [expr {-6.0 + 0.48*$i}]
    set share [expr {($i == 0 || $i == 16 || $i == 32) ? "all/16" : "all/8"}]
    if {$i % 2 == 0} {
        lassign $tail_band b1 b2
        strap $x tail $b1 $b1 $b2
        strap_current steer_tail_$i $x $share [expr {$b2+0.05}] [expr {$ys-1.2}] $b1 $b2
    } elseif {$i < 16} {
        lassign $vdd_band b1 b2
        strap $x vdd $b2 $b1 $b2
        strap_current steer_vdd_$i $x $share [expr {$ys+1.2}] [expr {$b1-0.05}] $b1 $b2
    } else {
        strap $x common -6.5 "" ""
        strap_current steer_common_$i $x $share [expr {$ys+1.2}] -8.05 "" ""
    }
}
gate_loop 1.68 32 0 15 -6.75
gate_loop 1.68 32 16 31 10.11

# strap the switches: M14 (b1) and M9 (b2)
foreach {x net share} {16.02 tail boost1/2 16.5 boost1 boost1 16.98 tail boost1/2
        18.54 tail boost/4 19.02 boost boost/2 19.5 tail boost/2 19.98 boost boost/2 20.46 tail boost/4} {
    if {$net eq "tail"} {
        lassign $tail_band b1 b2
        strap $x $net $b1 $b1 $b2
        strap_current switch_tail_$x $x $share [expr {$b2+0.05}] [expr {$ys-1.2}] $b1 $b2
    } else {
        lassign [set ${net}_band] b1 b2
        strap $x $net $b2 $b1 $b2
        strap_current switch_${net}_$x $x $share [expr {$ys+1.2}] [expr {$b1-0.05}] $b1 $b2
    }
}
gate_loop 16.5 2 0 1 17.73
gate_loop 19.5 4 0 3 21.21

# draw the bands, vdd lifted to a metal 4 band that runs to the vdd riser
lassign $tail_band b1 b2
rect m3 -6.3 $b1 25.5 $b2
carries tail_band met3 10.5 $b1 15.5 $b2 x all
lassign $vdd_band b1 b2
rect m3 -6.3 $b1 1.5 $b2
rect m4 -4.0 $b1 30.5 $b2
rect via3 -3.9 [expr {$b1+0.1}] 1.4 [expr {$b2-0.1}]
carries vdd_band met3 -0.3 $b1 1.2 $b2 x all/2
carries vdd_lift via3 -4.0 $b1 1.5 $b2 - all
carries vdd_band_m4 met4 2.0 $b1 29.0 $b2 x all
lassign $boost_band b1 b2
rect m3 18.8 $b1 27.5 $b2
carries boost_band met3 21.0 $b1 25.5 $b2 x boost
lassign $boost1_band b1 b2
rect m3 16.3 $b1 29.0 $b2
carries boost1_band met3 18.0 $b1 27.5 $b2 x boost1

# tie the rings together
foreach x {-9.4 9.17} {
    rect m1 $x -8.0 [expr {$x+0.23}] -3.0
    rect m1 $x -17.5 [expr {$x+0.23}] -15.0
}

# Tail array: 11 tail (T), 5 b2 boost (B) and 2 b1 boost (C) units of
# W=8 L=1 with 10 fingers, six rows of three, a shorted two-finger dummy at
# both ends of every row and tap rows between the rows. The code currents
# are ratios of these units, so T, B and C are spread with their centroids
# within a tenth of a row pitch (1 um) of the array centre.
set unit [device nfet_01v8 w 8 l 1 nf 10 guard 0]
set unit_dummy [device nfet_01v8 w 8 l 1 nf 2 guard 0]
set rows {{T B T} {B T T} {C T T} {T B C} {T T B} {T B T}}
set unit_bus {T {23.5 25.5} B {26.0 27.5} C {28.0 29.0}}
set unit_track {T {0.55 2.05} B {-1.25 0.15} C {-2.75 -1.65}}
proc gx {g} { expr {-19.35 + 1.29*$g} }
for {set r 0} {$r < 6} {incr r} {
    set y [expr {-70.45 + 9.57*$r}]
    for {set c 0} {$c < 3} {incr c} { place $unit [expr {12.9*($c-1)}] $y }
    place $unit_dummy -20.64 $y
    place $unit_dummy 20.64 $y

    # connect sources and dummies to the vss track
    rect m2 -27.5 [expr {$y+2.45}] 22.13 [expr {$y+3.85}]
    foreach g {-2 -1 31} { tap_strip [gx $g] [expr {$y+2.55}] [expr {$y+3.75}] }
    for {set g 0} {$g <= 32} {incr g 2} { tap_strip [gx $g] [expr {$y+2.55}] [expr {$y+3.75}] }
    tap_strip -22.585 [expr {$y+2.55}] [expr {$y+3.75}]
    rect via2 -27.4 [expr {$y+2.55}] -25.6 [expr {$y+3.75}]

    # connect each drain to its own track and bus
    set row [lindex $rows $r]
    foreach net [lsort -unique $row] {
        lassign [dict get $unit_track $net] y1 y2
        lassign [dict get $unit_bus $net] b1 b2
        set first [lsearch $row $net]
        rect m2 [expr {[gx [expr {10*$first+1}]]-0.2}] [expr {$y+$y1}] $b2 [expr {$y+$y2}]
        rect via2 [expr {$b1+0.1}] [expr {$y+$y1+0.1}] [expr {$b2-0.1}] [expr {$y+$y2-0.1}]
    }
    for {set c 0} {$c < 3} {incr c} {
        lassign [dict get $unit_track [lindex $row $c]] y1 y2
        for {set g [expr {10*$c+1}]} {$g < 10*$c+10} {incr g 2} {
            tap_strip [gx $g] [expr {$y+$y1+0.1}] [expr {$y+$y2-0.1}]
        }
    }

    # tie the dummy gates to their outer strips
    foreach {a b outer} {-2 0 -2 30 32 32} {
        foreach v {1 -1} {
            rect li [expr {[gx $a]+0.145}] [expr {$y+$v*4.19}] [expr {[gx $b]-0.145}] [expr {$y+$v*4.36}]
            rect li [expr {[gx $outer]-0.2}] [expr {$y+$v*3.9}] [expr {[gx $outer]+0.2}] [expr {$y+$v*4.36}]
        }
    }

    # add a tap row above every row but the last
    if {$r < 5} {
        rect psd -22.5 [expr {$y+4.7}] 22.5 [expr {$y+4.87}]
        rect li -22.5 [expr {$y+4.7}] 22.5 [expr {$y+4.87}]
        rect psc -22.2 [expr {$y+4.7}] 22.2 [expr {$y+4.87}]
    }
}
ring -22.5 [expr {-70.45-4.9}] 22.5 [expr {-22.6+4.9}]

# run the gate lines to the bias_tail bus on the left
set bars [list [expr {-70.45-4.55}] [expr {-70.45-4.16}]]
for {set r 0} {$r < 5} {incr r} {
    set y [expr {-70.45 + 9.57*$r}]
    lappend bars [expr {$y+4.16}] [expr {$y+5.41}]
}
lappend bars [expr {-22.6+4.16}] [expr {-22.6+4.55}]
foreach {y1 y2} $bars {
    rect m1 -19.185 $y1 19.185 $y2
    rect m2 -19.185 $y1 -18.4 $y2
    stack 1 3 -19.1 [expr {$y1+0.055}] -18.5 [expr {$y2-0.055}]
    rect m3 -25.0 $y1 -18.4 $y2
}
rect m3 -25.0 [expr {-70.45-4.55}] -23.8 -16.0
rect m3 -27.5 [expr {-70.45+2.45}] -25.5 -16.0

# take the drain buses up to their bands in the steering row
rect m3 23.5 [expr {-70.45+0.55}] 25.5 [lindex $tail_band 1]
rect m3 26.0 [expr {-70.45-1.25}] 27.5 [lindex $boost_band 1]
rect m3 28.0 [expr {-70.45-2.75}] 29.0 [lindex $boost1_band 1]
carries tail_bus met3 23.0 -40.0 26.0 -20.0 y tail
carries boost_bus met3 25.8 -40.0 27.7 -20.0 y boost
carries boost1_bus met3 27.8 -40.0 29.2 -20.0 y boost1
carries vss_bus met3 -27.7 -60.0 -25.3 -18.0 y all

# state the currents of the first row's units and of every row's tracks
for {set r 0} {$r < 6} {incr r} {
    set y [expr {-70.45 + 9.57*$r}]
    set row [lindex $rows $r]
    carries vss_track_$r met2 -25.5 [expr {$y+2.3}] -23.0 [expr {$y+4.0}] x all/6
    carries vss_drop_$r via2 -27.5 [expr {$y+2.45}] -25.5 [expr {$y+3.85}] - all/6
    foreach {net share} {T tail/11 B boost/5 C boost1/2} {
        set units [llength [lsearch -all $row $net]]
        if {$units == 0} continue
        lassign [dict get $unit_track $net] y1 y2
        lassign [dict get $unit_bus $net] b1 b2
        carries ${net}_track_$r met2 [expr {$b1-2.0}] [expr {$y+$y1-0.1}] [expr {$b1-0.5}] [expr {$y+$y2+0.1}] x $share*$units
        carries ${net}_drop_$r via2 $b1 [expr {$y+$y1}] $b2 [expr {$y+$y2}] - $share*$units
        if {$r == 0} {
            set g [expr {10*[lsearch $row $net]+3}]
            carries ${net}_drain_via1 via [expr {[gx $g]-0.2}] [expr {$y+$y1}] [expr {[gx $g]+0.2}] [expr {$y+$y2}] - $share/5
        }
    }
}

# The en inverter, a pfet over an nfet with its own ring, the gate on a
# metal 2 spine and the output on metal 1 beside it.
set inv_p [device pfet_01v8 w 2 l 0.15 nf 1 guard 1]
set inv_n [device nfet_01v8 w 1 l 0.15 nf 1 guard 1]
foreach xb {16.5} {
    place $inv_p $xb 0
    place $inv_n $xb -4.2

    # run the gate spine from the pfet top pad to the nfet bottom pad
    rect m1 [expr {$xb-0.145}] 1.175 [expr {$xb+0.145}] 1.495
    rect via1 [expr {$xb-0.13}] 1.205 [expr {$xb+0.13}] 1.465
    rect m1 [expr {$xb-0.145}] -5.18 [expr {$xb+0.145}] -4.86
    rect via1 [expr {$xb-0.13}] -5.15 [expr {$xb+0.13}] -4.89
    rect m2 [expr {$xb-0.13}] -5.21 [expr {$xb+0.13}] 2.65
    rect m2 [expr {$xb-0.25}] 2.05 [expr {$xb+0.25}] 2.65
    stack 2 4 [expr {$xb-0.2}] 2.1 [expr {$xb+0.2}] 2.6
    rect m3 [expr {$xb-0.25}] 2.05 [expr {$xb+0.25}] 2.65
    foreach y {-1.495 -3.54} { rect m1 [expr {$xb-0.145}] $y [expr {$xb+0.145}] [expr {$y+0.29}] }

    # join the drains and lift the output to metal 4
    rect m1 [expr {$xb-0.5}] -3.9 [expr {$xb-0.3}] -0.8
    rect m1 [expr {$xb-0.75}] -2.75 [expr {$xb-0.3}] -2.0
    rect m2 [expr {$xb-0.75}] -2.75 [expr {$xb-0.3}] -2.0
    rect m3 [expr {$xb-0.75}] -2.75 [expr {$xb-0.3}] -2.0
    stack 1 4 [expr {$xb-0.7}] -2.7 [expr {$xb-0.38}] -2.05

    # tie the sources to their rings and to the vdd and vss rails
    foreach {y1 y2 c1 c2} {-0.5 0.5 -0.4 0.4 -4.5 -3.9 -4.4 -4.0} {
        rect m1 [expr {$xb+0.105}] $y1 [expr {$xb+0.905}] $y2
        rect mcon [expr {$xb+0.705}] $c1 [expr {$xb+0.875}] $c2
        rect m2 [expr {$xb+0.3}] $y1 [expr {$xb+0.875}] $y2
        stack 1 3 [expr {$xb+0.35}] [expr {$y1+0.08}] [expr {$xb+0.8}] [expr {$y2-0.08}]
    }
}

# merge the wells and add the supply rails
rect nwell 15.445 -2.095 17.555 2.095
rect m3 15.5 -0.5 30.5 0.5
rect m3 14.6 -4.5 23.5 -3.9
rect m3 14.6 -8.0 15.2 -3.9
rect m1 12.5 -8.03 15.2 -7.5
rect m2 14.6 -8.0 15.2 -7.55
stack 1 3 14.66 -7.97 15.14 -7.58

# rise from the vdd band to the rail, with a long via3 column for 4.5 mA
set b1 [lindex $vdd_band 0]
rect m3 29.5 $b1 30.5 1.5
rect m4 29.5 $b1 30.5 -3.0
rect via3 29.6 [expr {$b1+0.1}] 30.4 -3.1
carries vdd_riser_via3 via3 29.4 $b1 30.6 -3.0 - all
carries vdd_riser met3 29.3 -2.5 30.7 -1.0 y all

# Route en_b from the inverter output to the M4 gate loop, 1.3 um below
# the tank_n band, which it would otherwise load more than tank_p.
rect m4 -7.05 $ys -6.45 -6.6
rect m4 -7.05 -7.0 16.2 -6.6
rect m4 15.75 -7.0 16.2 -2.0

# route the inputs from the right edge down to the gate loops, each below
# the loops to its right, and en on to the inverter
foreach {net xg yc xe yt} {
        b2 21.21 -16.4 31.0 3.0
        b1 17.73 -17.1 32.0 3.8
        en 10.11 -17.8 33.0 4.6} {
    rect m4 [expr {$xg-0.3}] [expr {$yc-0.2}] [expr {$xg+0.3}] $ys
    rect m4 [expr {$xg-0.3}] [expr {$yc-0.2}] [expr {$xe+0.5}] [expr {$yc+0.2}]
    rect m4 $xe [expr {$yc-0.2}] [expr {$xe+0.5}] [expr {$yt+0.2}]
}
rect m4 16.25 4.4 33.5 4.8
rect m4 16.25 2.05 16.75 4.8

# label the ports
foreach {name layer x1 y1 x2 y2} {
        tank_p m4 -14.1 34.1 -12.1 36.1
        tank_n m4 12.1 34.1 14.1 36.1
        bias_tail m3 -25.0 -17.0 -23.8 -16.0
        en m4 33.0 4.0 33.5 4.8
        b1 m4 32.0 3.2 32.5 4.0
        b2 m4 31.0 2.4 31.5 3.2
        vdd m3 29.5 0.5 30.5 1.5
        vss m3 -27.5 -17.0 -25.5 -16.0} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

close $em
select top cell
gds write rubvco_core.gds
quit -noprompt
