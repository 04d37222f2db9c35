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

# connect a source or drain strip at x to metal 2 between y1 and y2
proc tap_strip {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# Matching. The pair M1 (A) and M2 (B) is split into four nf=4 devices
# each, interdigitated A B A B A B A B in one diffusion with a shorted
# two-finger dummy at each end, so both halves see the same gradients and
# edges. The outer strips of every device are the shared source, so each
# device puts only two drain strips on its tank net. The row and its wiring
# are point-symmetric: a 180 degree turn swaps A with B and tank_p with
# tank_n, so both tank nets get the same load from the row. Beyond it, the
# MIM's bottom plate puts about 12 fF to ground on tank_n alone. The 18
# tail and boost units are matched in one array (see below).

# place the pair row and its tap ring
set pair [device nfet_01v8 w 4 l 0.15 nf 4 guard 0]
set pair_dummy [device nfet_01v8 w 4 l 0.15 nf 2 guard 0]
proc sx {i} { expr {-7.68 + 0.48*$i} }
for {set k 0} {$k < 8} {incr k} {
    place $pair [expr {-6.72 + 1.92*$k}] 0
}
place $pair_dummy -8.16 0
place $pair_dummy 8.16 0
ring -9.2 -3.0 9.2 3.0

# collect the common source and take it out at both ends
rect m2 -11.0 -0.9 11.0 0.9
foreach i {-2 -1 33 34} { tap_strip [sx $i] -0.75 0.75 }
for {set i 0} {$i <= 32} {incr i 2} { tap_strip [sx $i] -0.75 0.75 }
rect m2 -11.0 -8.0 -9.8 0.9
rect m2 9.8 -8.0 11.0 0.9
rect m2 -11.0 -8.0 11.0 -6.0

# connect the drains to the tank tracks, metal 2 and 3 in parallel
rect m2 [expr {[sx 1]-0.2}] 1.05 [expr {[sx 27]+0.2}] 1.85
rect m2 [expr {[sx 5]-0.2}] -1.85 [expr {[sx 31]+0.2}] -1.05
rect m3 -13.5 1.05 7.2 1.85
rect m3 -7.2 -1.85 13.5 -1.05
for {set i 1} {$i < 32} {incr i 2} {
    set x [sx $i]
    if {($i / 4) % 2 == 0} {
        tap_strip $x 1.15 1.75
    } else {
        tap_strip $x -1.75 -1.15
    }
    if {$i <= 27} { rect via2 [expr {$x-0.14}] 1.15 [expr {$x+0.14}] 1.75 }
    if {$i >= 5} { rect via2 [expr {$x-0.14}] -1.75 [expr {$x+0.14}] -1.15 }
}

# cross-couple the gates through metal 3 teeth and metal 4 jumpers
for {set k 0} {$k < 8} {incr k} {
    set x [expr {-6.72 + 1.92*$k}]
    rect m1 [expr {$x-0.385}] 2.16 [expr {$x+0.865}] 2.66
    rect m1 [expr {$x-0.865}] -2.66 [expr {$x+0.385}] -2.16
    rect m2 [expr {$x-0.385}] 2.16 [expr {$x+0.865}] 2.66
    rect m2 [expr {$x-0.865}] -2.66 [expr {$x+0.385}] -2.16
    stack 1 3 [expr {$x-0.33}] 2.27 [expr {$x+0.81}] 2.55
    stack 1 3 [expr {$x-0.81}] -2.55 [expr {$x+0.33}] -2.27
    if {$k % 2 == 0} {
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
# tank_n below, and rise on 2 um of metal 4 (tank_p, left) and metal 3
# (tank_n, right) to the MIM and the ports at its top corners.
rect m3 -13.5 3.3 9.4 5.3
rect m3 -9.4 -5.3 13.5 -3.3

# place the primary MIM between the risers, top plate on tank_p
set mim [device cap_mim_m3_1 w 23 l 23]
place $mim 0.73 18.5

# run the risers up to the ports
rect m3 -13.5 1.05 -11.5 5.3
rect via3 -13.4 1.15 -11.6 5.2
rect m4 -13.5 1.05 -11.305 30.2
rect m3 11.5 -5.3 13.5 30.2
rect m4 11.71 28.2 13.5 30.2

# Steering row: M3 (en) and M4 (en_b) share one 16-finger diffusion, and
# the single-finger switches M14, M9 (two), M10 (two) and M15 sit beside
# it. Metal 2 tracks over the strips carry common and vdd, boost, boost1
# and tail. Tail and vdd, which carry up to 4.5 mA, are doubled in metal 3.
set ys -11.5
set steer [device nfet_01v8 w 5 l 0.15 nf 16 guard 0]
set switch [device nfet_01v8 w 5 l 0.15 nf 1 guard 0]
place $steer 1.92 $ys
foreach x {6.6 7.6 8.6 9.6 10.6 11.6} { place $switch $x $ys }
ring -9.2 [expr {$ys-3.5}] 12.4 [expr {$ys+3.5}]

# connect the strips to their tracks
set track {vdd {1.45 2.35} boost {0.3 1.15} boost1 {-0.85 0.0} tail {-2.35 -1.15}}
proc track_via {net x} {
    global ys track
    lassign [dict get $track $net] y1 y2
    tap_strip $x [expr {$ys+$y1+0.1}] [expr {$ys+$y2-0.1}]
}
for {set i 0} {$i <= 16} {incr i} {
    set x [expr {-1.92 + 0.48*$i}]
    if {$i % 2 == 0} {
        track_via tail $x
    } else {
        track_via vdd $x
    }
}
foreach {x net} {6.38 tail 6.82 boost1 7.38 tail 7.82 boost 8.38 boost 8.82 tail
        9.38 boost 9.82 vdd 10.38 vdd 10.82 boost 11.38 boost1 11.82 vdd} {
    track_via $net $x
}

# draw the tracks, with common straight up to the bus under the pair
rect m2 -1.64 [expr {$ys+1.45}] 1.64 -6.0
rect m2 2.2 [expr {$ys+1.45}] 31.5 [expr {$ys+2.35}]
rect m2 7.2 [expr {$ys+0.3}] 27.5 [expr {$ys+1.15}]
rect m2 6.62 [expr {$ys-0.85}] 29.0 [expr {$ys+0.0}]
rect m2 -2.1 [expr {$ys-2.35}] 25.5 [expr {$ys-1.15}]
rect m2 -2.1 [expr {$ys-2.35}] 6.2 [expr {$ys+1.15}]
foreach {y1 y2 x2} {-2.35 -1.15 25.5 1.45 2.35 31.5} {
    rect m3 4.6 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
    rect via2 4.7 [expr {$ys+$y1+0.1}] [expr {$x2-0.1}] [expr {$ys+$y2-0.1}]
}

# join each pair of steering gate bars with a metal 3 strap
foreach {x1 x2 y1 y2} {-2.7 1.825 2.66 3.16 -2.7 1.345 -3.16 -2.66
        2.495 5.665 2.66 3.16 2.015 5.185 -3.16 -2.66} {
    rect m1 $x1 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
}
foreach {x1 x2} {-2.7 -2.0 3.6 4.3} {
    foreach {y1 y2} {2.66 3.16 -3.16 -2.66} {
        rect m2 $x1 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
        stack 1 3 [expr {$x1+0.06}] [expr {$ys+$y1+0.11}] [expr {$x2-0.06}] [expr {$ys+$y2-0.11}]
    }
    rect m3 $x1 [expr {$ys-3.16}] $x2 [expr {$ys+3.16}]
}

# take the inverted controls from the top pads, the inputs from the bottom
foreach x {6.6 7.6 8.6} { rect m1 [expr {$x-0.145}] [expr {$ys+2.66}] [expr {$x+0.145}] [expr {$ys+3.0}] }
foreach x {9.6 10.6 11.6} { rect m1 [expr {$x-0.145}] [expr {$ys-3.0}] [expr {$x+0.145}] [expr {$ys-2.66}] }
foreach {x1 x2 y1 y2} {9.455 10.745 2.66 3.16 11.455 11.745 2.66 3.16
        6.455 6.745 -3.16 -2.66 7.455 8.745 -3.16 -2.66} {
    rect m1 $x1 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
}
foreach {x1 x2 y1 y2} {9.7 10.5 2.66 3.16 11.4 11.8 2.66 3.16
        6.4 6.8 -3.16 -2.66 7.7 8.5 -3.16 -2.66} {
    rect m2 $x1 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
}
foreach {x1 x2 y1 y2} {9.8 10.4 2.77 3.05 11.46 11.74 2.77 3.05
        6.46 6.74 -3.05 -2.77 7.8 8.4 -3.05 -2.77} {
    stack 1 3 $x1 [expr {$ys+$y1}] $x2 [expr {$ys+$y2}]
}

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

# take the drain buses up to the steering row
rect m3 23.5 [expr {-70.45+0.55}] 25.5 [expr {$ys-1.15}]
rect via2 23.6 [expr {$ys-2.25}] 25.4 [expr {$ys-1.25}]
rect m3 26.0 [expr {-70.45-1.25}] 27.5 [expr {$ys+1.15}]
rect via2 26.1 [expr {$ys+0.4}] 27.4 [expr {$ys+1.05}]
rect m3 28.0 [expr {-70.45-2.75}] 29.0 [expr {$ys+0.0}]
rect via2 28.1 [expr {$ys-0.75}] 28.9 [expr {$ys-0.1}]

# Inverters for en, b2 and b1, each a pfet over an nfet with its own ring,
# the gate on a metal 2 spine and the output on metal 1 beside it.
set inv_p [device pfet_01v8 w 2 l 0.15 nf 1 guard 1]
set inv_n [device nfet_01v8 w 1 l 0.15 nf 1 guard 1]
foreach xb {16.5 19.5 22.5} {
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
rect nwell 15.445 -2.095 23.555 2.095
rect m3 15.5 -0.5 31.5 0.5
rect m3 14.0 -4.5 23.5 -3.9
rect m3 14.0 -8.0 14.6 -3.9
rect m1 12.5 -8.03 14.6 -7.5
rect m2 14.0 -8.0 14.6 -7.55
stack 1 3 14.06 -7.97 14.54 -7.58
rect m3 30.0 [expr {$ys+1.45}] 31.5 1.5
rect via2 30.1 [expr {$ys+1.55}] 31.4 [expr {$ys+2.25}]

# route the inverted controls from the inverter outputs
foreach {net x1 x2 y1 y2 xo} {
        en_b 3.6 4.3 -6.1 -5.7 16.5
        b2_b 9.7 10.5 -7.0 -6.5 19.5
        b1_b 11.4 11.8 -7.9 -7.4 22.5} {
    rect m3 $x1 [expr {$ys+2.66}] $x2 $y2
    rect via3 [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    rect m4 $x1 $y1 [expr {$xo-0.3}] $y2
    rect m4 [expr {$xo-0.75}] $y1 [expr {$xo-0.3}] -2.0
}

# route the inputs from the right edge to the switches and inverters
foreach {net x1 x2 yc xe yt} {
        b1 6.4 6.8 -15.6 31.0 3.0
        b2 7.7 8.5 -16.3 32.0 3.8
        en -2.7 -2.0 -17.0 33.0 4.6} {
    set xi [dict get {b1 22.5 b2 19.5 en 16.5} $net]
    rect m3 $x1 [expr {$yc-0.2}] $x2 [expr {$ys-2.66}]
    rect via3 [expr {$x1+0.04}] [expr {$yc-0.16}] [expr {$x2-0.04}] [expr {$yc+0.16}]
    rect m4 $x1 [expr {$yc-0.2}] [expr {$xe+0.5}] [expr {$yc+0.2}]
    rect m4 $xe [expr {$yc-0.2}] [expr {$xe+0.5}] [expr {$yt+0.2}]
    rect m4 [expr {$xi-0.25}] [expr {$yt-0.2}] [expr {$xe+0.5}] [expr {$yt+0.2}]
    rect m4 [expr {$xi-0.25}] 2.05 [expr {$xi+0.25}] [expr {$yt+0.2}]
}

# label the ports
foreach {name layer x1 y1 x2 y2} {
        tank_p m4 -13.5 28.2 -11.305 30.2
        tank_n m4 11.71 28.2 13.5 30.2
        bias_tail m3 -25.0 -17.0 -23.8 -16.0
        en m4 33.0 4.0 33.5 4.8
        b2 m4 32.0 3.2 32.5 4.0
        b1 m4 31.0 2.4 31.5 3.2
        vdd m3 30.0 0.5 31.5 1.5
        vss m3 -27.5 -17.0 -25.5 -16.0} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

select top cell
gds write rubvco_core.gds
quit -noprompt
