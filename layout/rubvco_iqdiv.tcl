# rubvco_iqdiv layout

# Coordinates are in um, with x = 0 on the symmetry axis. The script runs
# in build/layout and writes rubvco_iqdiv.gds there.
drc off
cellname rename (UNNAMED) rubvco_iqdiv

# Matching. The I latch is drawn left of the axis and the Q latch right of
# it, each device at the mirror position of its twin (M1-M9, M2-M10,
# M3-M11, M4-M12, M5-M13, M6-M14, M7-M15, M8-M16, M38-M43), and so are the
# loads (R1-R3, R2-R4), headers and rest devices and the four output stages
# (M29 to M36, M44 to M47). I and Q must see the same gates, junctions and
# wires, because any difference between the two latches moves Q away from
# 90 degrees behind I. Every row with twins ends in a shorted dummy on both
# sides, and every device has its own tap ring tied to its body net.
#
# Floor plan. The output stages sit at the top, then the headers, loads and
# latches, so that the latch outputs span four rows. The clock pairs sit
# right below the latches, with the clock input (coupling MIMs and the
# rebias resistors R5 and R6, mirrored) right below them, and the tail
# switches and mirrors below that.
#
# Wiring. Each terminal rises or falls on a metal 2 stub to a metal 3
# track of its net in the channel above or below its row. A net on more
# than one track or at a port gets a metal 4 spine at the side, left for I
# nets, right for Q nets and on both sides for shared nets, so every I wire
# has its mirror image on the twin Q net. The clock is a balanced tree: each
# clock line reaches one gate in each latch from a feed point midway
# between them, and its trunk runs straight down to its coupling MIM.

# paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    set a [expr {min($x1,$x2)}]
    set b [expr {max($x1,$x2)}]
    box values ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}

# generate a kit device once for each set of parameters
proc device {type args} {
    global made
    set key "$type $args"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type tmp {*}$args
        select cell tmp
        set made($key) [instance list celldef tmp]
        delete
    }
    return $made($key)
}

# place a cell with its origin at x, y, mirrored left to right with flip
proc place {def x y {flip 0}} {
    getcell $def child 0 0 parent ${x}um ${y}um
    if {$flip} { sideways }
    select clear
}

# via from metal 1 to a metal 2 stub at x, y
proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# record a terminal whose stub runs up or down from x, y to its track
set pins {}
proc pin {row net side x y} {
    global pins
    lappend pins [list $row $side $net $x $y]
}

# tie a tap ring to its body net from the middle of its lower side
proc tie {row net x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
    pin $row $net down $x $y
}

# Place a MOS device and hook up its terminals. Even strips are the source
# and odd ones the drain. The drain leaves downward and the source upward,
# or the reverse with flip. The gate pads are joined by metal 1 bars above
# and below the strips and a joint at the outer end, where the gate leaves
# upward. A sign of -1 draws the mirror image, for the Q twin.
proc mos {row type w l nf x y source drain gate body flip sign} {
    place [device $type w $w l $l nf $nf guard 1] $x $y
    set pitch [expr {$sign*($l > 0.5 ? $l + 0.29 : ($nf == 1 ? 0.44 : 0.48))}]
    set pad [expr {[string match pfet* $type] ? 0.205 : 0.16}]
    set ring [expr {[string match pfet* $type] ? 0.915 : 0.87}]
    set half [expr {$w/2.0}]
    set first [expr {$x - $nf*$pitch/2.0}]
    set last [expr {$x + $nf*$pitch/2.0}]

    # connect the strips
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$first + $i*$pitch}]
        set net [expr {$i % 2 ? $drain : $source}]
        if {($i % 2 == 0) != ($flip == 1)} {
            via1 $xs [expr {$y+$half-0.2}]
            pin $row $net up $xs [expr {$y+$half-0.2}]
        } else {
            via1 $xs [expr {$y-$half+0.2}]
            pin $row $net down $xs [expr {$y-$half+0.2}]
        }
    }

    # join the gate pads
    set reach [expr {$last + $sign*0.7}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side*($half+$pad)}]
        set y2 [expr {$y + $side*($half+$pad+0.29)}]
        rect m1 [expr {$first+$sign*0.2}] [expr {min($y1,$y2)}] $reach [expr {max($y1,$y2)}]
    }
    rect m1 [expr {$last+$sign*0.42}] [expr {$y-$half-$pad-0.29}] $reach [expr {$y+$half+$pad+0.29}]
    via1 [expr {$last+$sign*0.56}] [expr {$y+$half+$pad+0.145}]
    pin $row $gate up [expr {$last+$sign*0.56}] [expr {$y+$half+$pad+0.145}]

    # Tie the ring below a strip whose stub goes up. A single finger's
    # strips are 0.44 apart, so the tie moves 0.1 um outwards to keep its
    # stub clear of the other strip's.
    set up [expr {$flip ? ($nf == 1 ? $last + $sign*0.1 : $first + $pitch) : $first - ($nf == 1 ? $sign*0.1 : 0)}]
    tie $row $body $up [expr {$y - $half - $ring + 0.085}]
}

# place a high-resistance poly resistor standing upright
proc res {row w l x y top bottom sign} {
    set type [expr {$w > 1 ? "res_high_po_1p41" : "res_high_po_0p35"}]
    place [device $type w $w l $l guard 1] $x $y
    set end [expr {$l/2.0 + 1.9}]
    via1 $x [expr {$y+$end}]
    pin $row $top up $x [expr {$y+$end}]
    via1 $x [expr {$y-$end}]
    pin $row $bottom down $x [expr {$y-$end}]
    set side 0.5
    tie $row vss [expr {$x-$sign*$side}] [expr {$y - $l/2.0 - 2.73 + 0.085}]
}

# half-heights of the cells, for the row pitch
proc mos_half {type w} { expr {$w/2.0 + ([string match pfet* $type] ? 1.095 : 0.995)} }
proc mos_width {type l nf} {
    if {$l > 0.5} { return [expr {$nf*($l+0.29)/2.0 + ([string match pfet* $type] ? 0.835 : 0.78)}] }
    expr {max(1.06, $nf*0.24 + ([string match pfet* $type] ? 0.835 : 0.78))}
}

# Rows, top to bottom. A MOS twin is {I device, Q device} with the type and
# size first and the nets of each as source drain gate body. A row lists
# its twins from the axis outwards and ends in a dummy.
set rows {
    {sink 0 {
        {nfet_01v8 8 1 8 {M33 vss sink_i_p bias_n vss} {M35 vss sink_q_p bias_n vss}}
        {nfet_01v8 8 1 8 {M34 vss sink_i_n bias_n vss} {M36 vss sink_q_n bias_n vss}}
        {nfet_01v8 8 1 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {sink_switch 0 {
        {nfet_01v8 4 0.15 2 {M44 sink_i_p lo_i_p iq_on vss} {M46 sink_q_p lo_q_p iq_on vss}}
        {nfet_01v8 4 0.15 2 {M45 sink_i_n lo_i_n iq_on vss} {M47 sink_q_n lo_q_n iq_on vss}}
        {nfet_01v8 4 0.15 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {follower 0 {
        {nfet_01v8 3 0.15 4 {M29 lo_i_p vdd i_p vss} {M31 lo_q_p vdd q_p vss}}
        {nfet_01v8 3 0.15 4 {M30 lo_i_n vdd i_n vss} {M32 lo_q_n vdd q_n vss}}
        {nfet_01v8 1 0.15 1 {M19 vss i_n iq_en_b vss} {M25 vss q_n iq_en_b vss}}
        {nfet_01v8 1 0.15 1 {M20 vss i_p vss vss} {M26 vss q_p vss vss}}
        {nfet_01v8 3 0.15 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {pmos 0 {
        {pfet_01v8_hvt 4 0.15 4 {M17 vdd i_head_p iq_en_b vdd} {M23 vdd q_head_p iq_en_b vdd}}
        {pfet_01v8_hvt 4 0.15 4 {M18 vdd i_head_n iq_en_b vdd} {M24 vdd q_head_n iq_en_b vdd}}
        {pfet_01v8 1 0.15 1 {M21 vdd i_p iq_en vdd} {M27 vdd q_p iq_en vdd}}
        {pfet_01v8 1 0.15 1 {M22 vdd i_n vdd vdd} {M28 vdd q_n vdd vdd}}
        {pfet_01v8 4 0.15 2 {D vdd vdd vdd vdd} {D vdd vdd vdd vdd}}}}
    {loads 0 {
        {res 1.41 4.5 0 {R1 i_head_p i_p} {R3 q_head_p q_p}}
        {res 1.41 4.5 0 {R2 i_head_n i_n} {R4 q_head_n q_n}}
        {res 1.41 4.5 0 {D vss vss} {D vss vss}}}}
    {latch 1 {
        {nfet_01v8 3 0.15 4 {M2 i_track i_p q_p vss} {M10 q_track q_p i_n vss}}
        {nfet_01v8 3 0.15 4 {M1 i_track i_n q_n vss} {M9 q_track q_n i_p vss}}
        {nfet_01v8 3 0.15 4 {M4 i_hold i_p i_n vss} {M12 q_hold q_p q_n vss}}
        {nfet_01v8 3 0.15 4 {M3 i_hold i_n i_p vss} {M11 q_hold q_n q_p vss}}
        {nfet_01v8 3 0.15 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {clock 1 {
        {nfet_01v8 4 0.15 2 {M5 i_tail i_track clk_p vss} {M13 q_tail q_track clk_n vss}}
        {nfet_01v8 4 0.15 2 {M6 i_tail i_hold clk_n vss} {M14 q_tail q_hold clk_p vss}}
        {nfet_01v8 4 0.15 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {input 0 {}}
    {switch 1 {
        {nfet_01v8 4 0.15 4 {M38 i_mirror i_tail iq_on vss} {M43 q_mirror q_tail iq_on vss}}
        {nfet_01v8 4 0.15 2 {D vss vss vss vss} {D vss vss vss vss}}}}
    {mirror 1 {
        {nfet_01v8 8 1 8 {M7 vss i_mirror bias_n vss} {M15 vss q_mirror bias_n vss}}
        {nfet_01v8 8 1 8 {M8 vss i_mirror bias_n vss} {M16 vss q_mirror bias_n vss}}
        {nfet_01v8 8 1 2 {D vss vss vss vss} {D vss vss vss vss}}}}
}
set gap 0.8

# nets that leave one device up and down
proc device_nets {type device flip} {
    if {$type eq "res"} {
        lassign $device name top bottom
        return [list [list $top] [list $bottom vss]]
    }
    lassign $device name source drain gate body
    list [list $gate [expr {$flip ? $drain : $source}]] [list $body [expr {$flip ? $source : $drain}]]
}

# half-height and half-width of one cell
proc cell_size {type w l nf} {
    if {$type eq "res"} { return [list [expr {$l/2.0 + 2.855}] [expr {$w > 1 ? 1.48 : 0.95}]] }
    list [mos_half $type $w] [mos_width $type $l $nf]
}

# draw one device, I side with sign 1 and Q side with sign -1
proc draw {row type w l nf flip x y device sign} {
    if {$type eq "res"} {
        lassign $device name top bottom
        res $row $w $l $x $y $top $bottom $sign
    } else {
        lassign $device name source drain gate body
        mos $row $type $w $l $nf $x $y $source $drain $gate $body $flip $sign
    }
}

# Place the twin rows from the top down. A row sits below the last one by
# the half-heights of both and a channel wide enough for their tracks.
set y 0.0
set last_half 0.0
set last_down 0
set rowwidth {}
set rowtop {}
set rowbottom {}
set mim [device cap_mim_m3_1 w 10 l 10 guard 1]
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] name flip twins

    # Place the clock input right below the clock pairs: the coupling MIMs
    # outside, the rebias resistors between them, R5 and R6 mirrored.
    if {$name eq "input"} {
        set half [expr {12.4/2.0 + 2.855}]
        set y [expr {$y - $last_half - 1.4 - 0.9*($last_down + 4) - $half}]
        place $mim -12.0 $y
        place $mim 12.0 $y 1
        tie $r vss -12.0 [expr {$y - 6.78 + 0.085}]
        tie $r vss 12.0 [expr {$y - 6.78 + 0.085}]
        foreach {x l top bottom sign} {
                -1.2 9 clk_p ref 1  1.2 9 clk_n ref -1
                -3.6 5.2 ref_top ref 1  3.6 12.4 ref vss -1} {
            res $r 0.35 $l $x $y $top $bottom $sign
        }
        set coupling_y $y
        lappend rowwidth 19.0
        lappend rowtop [expr {$y + $half}]
        lappend rowbottom [expr {$y - $half}]
        set last_half $half
        set last_down 2
        continue
    }

    set up {}
    set down {}
    set half 0.0
    foreach twin $twins {
        lassign $twin type w l nf a b
        foreach device [list $a $b] {
            lassign [device_nets $type $device $flip] u d
            set up [concat $up $u]
            set down [concat $down $d]
        }
        set half [expr {max($half, [lindex [cell_size $type $w $l $nf] 0])}]
    }
    set up [llength [lsort -unique $up]]
    if {$r > 0} {
        set y [expr {$y - $last_half - 1.4 - 0.9*($last_down + $up) - $half}]
    }
    set offset 0.6
    foreach twin $twins {
        lassign $twin type w l nf a b
        set width [lindex [cell_size $type $w $l $nf] 1]
        set x [expr {$offset + $width}]
        draw $r $type $w $l $nf $flip [expr {-$x}] $y $a 1
        draw $r $type $w $l $nf $flip $x $y $b -1
        set offset [expr {$offset + 2*$width + $gap}]
    }
    lappend rowwidth $offset
    if {$name eq "pmos"} {
        rect nwell [expr {-$offset+$gap-0.2}] [expr {$y-$half}] [expr {$offset-$gap+0.2}] [expr {$y+$half}]
    }
    lappend rowtop [expr {$y + $half}]
    lappend rowbottom [expr {$y - $half}]
    set last_half $half
    set last_down [llength [lsort -unique $down]]
}

# The enable logic is not matched.
set r [llength $rows]
set half [mos_half pfet_01v8 4]
set y [expr {$y - $last_half - 1.4 - 0.9*($last_down + 4) - $half}]
foreach {name type w l x source drain gate body} {
        M40 pfet_01v8 1 0.15 -9.0 vdd iq_en_b iq_en vdd
        M42 pfet_01v8 1 0.15 -6.0 vdd iq_on iq_en_b vdd
        M37 pfet_01v8_hvt 4 0.15 -3.0 vdd ref_top iq_en_b vdd
        M41 nfet_01v8 1 0.15 2.0 vss iq_en_b iq_en vss
        M39 nfet_01v8 1 0.15 5.0 vss iq_on iq_en_b vss} {
    mos $r $type $w $l 1 $x $y $source $drain $gate $body 0 1
}
rect nwell -10.1 [expr {$y-$half}] -1.9 [expr {$y+$half}]
lappend rowwidth 10.2
lappend rowtop [expr {$y + $half}]
lappend rowbottom [expr {$y - $half}]

# Tracks. Within each half channel every net gets one track, and an I net
# shares its track with its Q twin wherever neither crosses the axis.
proc twin_key {net} { regsub -all {(^|_)[iq](_|$)} $net {\1x\2} key; return $key }
proc net_side {net} {
    if {[twin_key $net] eq $net} { return 0 }
    expr {[regexp {(^|_)i(_|$)} $net] ? -1 : 1}
}
set ports {lo_i_p lo_i_n lo_q_p lo_q_n iq_en bias_n vdd vss}
set trees {clk_p clk_n}

# gather the pins of every half channel
foreach p $pins {
    lassign $p row side net x py
    set key "$row $side"
    lappend channel($key) $net
    lappend xs($key,$net) $x
    lappend stubs($key,$net) $py
    lappend where($net) $key
}

# Give a spine to every net on more than one track or at a port. A spine
# stands just outside the widest row that it passes, and the latch outputs
# are placed first, so that their wires stay short.
set spines {}
foreach net [array names where] {
    if {$net in $trees} { continue }
    if {[llength [lsort -unique $where($net)]] > 1 || $net in $ports} {
        lappend spines [twin_key $net]
    }
}
set spines [lsort -unique $spines]
foreach net {x_n x_p} {
    set spines [linsert [lsearch -all -inline -not -exact $spines $net] 0 $net]
}
set taken {}
foreach key $spines {
    set channels {}
    foreach net [array names where] {
        if {[twin_key $net] ne $key} { continue }
        foreach place $where($net) {
            lassign $place row side
            lappend channels [expr {$side eq "up" ? $row : $row + 1}]
        }
    }
    set first [tcl::mathfunc::min {*}$channels]
    set last [tcl::mathfunc::max {*}$channels]
    set base 0.0
    for {set row [expr {$first - 1}]} {$row <= $last} {incr row} {
        if {$row >= 0 && $row < [llength $rowwidth]} {
            set base [expr {max($base, [lindex $rowwidth $row])}]
        }
    }
    set x [expr {$base + 1.5}]
    while {[llength [lmap spine $taken {
            lassign $spine other from to
            expr {abs($other - $x) < 0.9 && $from <= $last && $first <= $to ? 1 : [continue]}}]]} {
        set x [expr {$x + 1.0}]
    }
    lappend taken [list $x $first $last]
    set spine_at($key) $x
}
proc spine_x {net} {
    global spine_at
    set key [twin_key $net]
    if {![info exists spine_at($key)]} { return {} }
    set x $spine_at($key)
    switch [net_side $net] {
        -1 { return [list [expr {-$x}]] }
        1 { return [list $x] }
        default { return [list [expr {-$x}] $x] }
    }
}

# clock feed points midway between the two gates of each clock line
foreach net $trees {
    set key "[lsearch -index 0 $rows clock] up"
    set gx [lsort -real $xs($key,$net)]
    set feed($net) [expr {([lindex $gx 0] + [lindex $gx end])/2.0}]
}

# draw the tracks, the stubs and the vias
foreach key [array names channel] {
    lassign $key row side
    set nets [lsort -unique $channel($key)]
    set slots {}
    foreach net $nets {
        set reach $xs($key,$net)
        if {$net in $trees} { lappend reach $feed($net) }
        set reach [concat $reach [spine_x $net]]
        set low($net) [expr {[tcl::mathfunc::min {*}$reach] - 0.25}]
        set high($net) [expr {[tcl::mathfunc::max {*}$reach] + 0.25}]
        set slot [twin_key $net]
        if {$slot ne $net && ($low($net) < 0 && $high($net) > 0)} { set slot $net }
        if {[dict exists $slots $slot] && ($low($net) < 0) == ([dict get $slots $slot] < 0)} { set slot $net }
        if {![dict exists $slots $slot]} { dict set slots $slot $low($net) }
        set slot_of($net) $slot
    }
    set order [lsort [dict keys $slots]]
    foreach net $nets {
        set k [lsearch $order $slot_of($net)]
        if {$side eq "up"} {
            set yt [expr {[lindex $rowtop $row] + 0.7 + 0.9*$k + 0.25}]
        } else {
            set yt [expr {[lindex $rowbottom $row] - 0.7 - 0.9*$k - 0.25}]
        }
        rect m3 $low($net) [expr {$yt-0.25}] $high($net) [expr {$yt+0.25}]
        foreach x $xs($key,$net) py $stubs($key,$net) {
            rect m2 [expr {$x-0.16}] [expr {min($py-0.16,$yt-0.2)}] [expr {$x+0.16}] [expr {max($py+0.16,$yt+0.2)}]
            rect via2 [expr {$x-0.14}] [expr {$yt-0.14}] [expr {$x+0.14}] [expr {$yt+0.14}]
        }
        foreach x [spine_x $net] {
            rect via3 [expr {$x-0.16}] [expr {$yt-0.16}] [expr {$x+0.16}] [expr {$yt+0.16}]
            lappend spine_y($net,$x) $yt
        }
        if {$net in $trees} { lappend spine_y($net,$feed($net)) $yt }
        if {$net in $trees} {
            rect via3 [expr {$feed($net)-0.16}] [expr {$yt-0.16}] [expr {$feed($net)+0.16}] [expr {$yt+0.16}]
        }
    }
}

# run the clock trunks down to jogs on the bottom plates of the MIMs
foreach net $trees plate {-6.07 6.07} dy {1.0 -1.0} {
    set x $feed($net)
    set yj [expr {$coupling_y + $dy}]
    lappend spine_y($net,$x) $yj
    rect m3 $plate [expr {$yj-0.25}] [expr {$x + ($x > $plate ? 0.25 : -0.25)}] [expr {$yj+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$yj-0.16}] [expr {$x+0.16}] [expr {$yj+0.16}]
}

# draw the spines and trunks in metal 4 and label the ports
foreach name [array names spine_y] {
    lassign [split $name ,] net x
    set ys [lsort -real $spine_y($name)]
    set y1 [expr {[lindex $ys 0] - 0.25}]
    set y2 [expr {[lindex $ys end] + 0.25}]
    rect m4 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
    if {$net in $ports && ![info exists labelled($net)]} {
        set labelled($net) 1
        box values [expr {$x-0.25}]um [expr {$y2-0.5}]um [expr {$x+0.25}]um ${y2}um
        label $net c m4
        port make
    }
}

# label the LO inputs on the top plates
foreach net {lo_p lo_n} x {-13.0 13.0} {
    box values [expr {$x-0.5}]um [expr {$coupling_y-0.5}]um [expr {$x+0.5}]um [expr {$coupling_y+0.5}]um
    label $net c m4
    port make
}

select top cell
gds write rubvco_iqdiv.gds
quit -noprompt
