# rubvco_bank layout

# Everything on sec_p is drawn above the centre line (y = 0) and mirrored
# onto sec_n below it, so both halves of the secondary carry the same
# capacitance and every switch sees the same load at drain and source. Each
# slice holds a sec_p unit, its switch on the centre line and the sec_n unit
# below. The slices carry bits 2 1 2 0 2 1 2, which centres every bit on the
# middle slice, so a gradient along the row cancels in the binary ratios.
# The sec_p and sec_n varactors share one n-well at vss, so their RF current
# returns through the well instead of a long vss wire. The bias and driver
# circuits sit above and to the right, clear of metal 5.

# paint in microns on the 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# paint a shape and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y1}] $x2 [expr {-$y2}]
}

# cut a contact with its metals round it
array set cut {v1 {m1 m2 0.06 0.06} v2 {m2 m3 0.06 0.04} v3 {m3 m4 0.04 0.02} v4 {m4 m5 0.02 0.13}}
proc via {type x1 y1 x2 y2} {
    lassign $::cut($type) lower upper grow_lower grow_upper
    rect $lower [expr {$x1 - $grow_lower}] [expr {$y1 - $grow_lower}] [expr {$x2 + $grow_lower}] [expr {$y2 + $grow_lower}]
    rect $upper [expr {$x1 - $grow_upper}] [expr {$y1 - $grow_upper}] [expr {$x2 + $grow_upper}] [expr {$y2 + $grow_upper}]
    rect $type $x1 $y1 $x2 $y2
}
proc bvia {type x1 y1 x2 y2} {
    via $type $x1 $y1 $x2 $y2
    via $type $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}
proc stack {types x1 y1 x2 y2} { foreach type $types { via $type $x1 $y1 $x2 $y2 } }

# place a device by its bounding box, reusing generated cells
proc place {name device x y orient args} {
    set key "$device $args"
    if {[info exists ::cells($key)]} {
        box -500um -500um -500um -500um
        getcell $::cells($key)
        identify $name
    } else {
        box 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        set ::cells($key) [instance list celldef $name]
    }
    select cell $name
    if {$orient ne "N"} { eval $orient }
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# take a resistor end up to m2 or m3
proc term {x y {top m2}} {
    rect m1 [expr {$x - 0.5}] [expr {$y - 0.215}] [expr {$x + 0.5}] [expr {$y + 0.215}]
    via v1 [expr {$x - 0.4}] [expr {$y - 0.14}] [expr {$x + 0.4}] [expr {$y + 0.14}]
    if {$top eq "m3"} { via v2 [expr {$x - 0.4}] [expr {$y - 0.14}] [expr {$x + 0.4}] [expr {$y + 0.14}] }
}

load rubvco_bank -silent
select top cell

set mos_nfet sky130_fd_pr__nfet_01v8
set mos_pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set res sky130_fd_pr__res_high_po_0p35

# Draw each varactor as twelve devices of 2 fingers of 4 um in 48 columns
# and 3 rows a side, each device in its own tap ring and neighbours sharing
# a ring side. The accumulation charge under a gate reaches vss only
# through the n-well to the nearest ring side, about 0.6 um away, so the
# well's series resistance is about 10 ohm a schematic instance against 83
# with 24 fingers in one ring. Fingers of 1 um would do as well but add a
# gate contact for every micron of gate width, and that fixed capacitance
# narrows the tuning range.
puts "rubvco_bank: varactors"
set var_w 2.10
set var_h 6.19
set var_cols 48
set var_rows 3
set var_x1 [expr {6 * 13.19}]
set var_x0 [expr {$var_x1 - ($var_cols - 1) * $var_w - 2.63}]

# Keep the sec_p and sec_n rows 1 um apart, which cuts the coupling
# between their outer gate collectors by 40%.
set var_y0 0.5
set var_top [expr {$var_y0 + $var_rows * $var_h}]
for {set col 0} {$col < $var_cols} {incr col} {
    set x [expr {$var_x0 + $col * $var_w}]
    set cx [expr {$x + 1.315}]
    for {set row 0} {$row < $var_rows} {incr row} {
        place vp${row}_$col $mos_pfet $x [expr {$var_y0 + $row * $var_h}] N w 4 l 0.15 nf 2
        place vn${row}_$col $mos_pfet $x [expr {-$var_y0 - ($row + 1) * $var_h}] upsidedown w 4 l 0.15 nf 2

        # lift the lower and upper gate contacts to m2
        set cy [expr {$var_y0 + $row * $var_h + 3.095}]
        both m1 [expr {$cx - 0.44}] [expr {$cy - 2.48}] [expr {$cx - 0.04}] [expr {$cy - 2.175}]
        both m1 [expr {$cx + 0.04}] [expr {$cy + 2.175}] [expr {$cx + 0.44}] [expr {$cy + 2.48}]
        both v1 [expr {$cx - 0.37}] [expr {$cy - 2.45}] [expr {$cx - 0.11}] [expr {$cy - 2.19}]
        both v1 [expr {$cx + 0.11}] [expr {$cy + 2.19}] [expr {$cx + 0.37}] [expr {$cy + 2.45}]

        # Join the outer contact rows of the outer rows to the collectors on
        # every twelfth column only. Each line over a device adds about 0.7 fF
        # to ground.
        if {$col % 12 == 5} {
            if {$row == 0} {
                both m2 [expr {$cx - 0.37}] [expr {$cy - 2.45}] [expr {$cx - 0.11}] [expr {$cy + 2.45}]
            } elseif {$row == $var_rows - 1} {
                both m2 [expr {$cx + 0.11}] [expr {$cy - 2.45}] [expr {$cx + 0.37}] [expr {$cy + 2.45}]
            }
        }
    }

    # stack up to metal 5 on every sixth column
    if {$col % 6 == 1} {
        for {set row 1} {$row < $var_rows} {incr row} {
            set edge [expr {$var_y0 + $row * $var_h}]
            foreach type {v2 v3 v4} { bvia $type [expr {$cx - 0.9}] [expr {$edge - 0.69}] [expr {$cx + 0.9}] [expr {$edge + 0.69}] }
        }
    }
}

# collect the gates between the rows and along the outer contact rows
for {set row 1} {$row < $var_rows} {incr row} {
    set edge [expr {$var_y0 + $row * $var_h}]
    both m2 [expr {$var_x0 + 0.5}] [expr {$edge - 0.905}] [expr {$var_x1 - 0.44}] [expr {$edge + 0.905}]
}
foreach y [list [expr {$var_y0 + 0.645}] [expr {$var_top - 0.905}]] {
    both m2 [expr {$var_x0 + 0.5}] $y [expr {$var_x1 - 0.44}] [expr {$y + 0.26}]
}

# Tie the ring sides to a vss strap along the middle of each row, which
# also takes the diffusions. The m1 stops 0.9 um short of the ring corners
# because m1 there, under and beside the gate collectors, added about
# 20 fF a side.
set ring_top [expr {$var_top - 0.15}]
for {set row 0} {$row < $var_rows} {incr row} {
    set cy [expr {$var_y0 + $row * $var_h + 3.095}]
    both m1 [expr {$var_x0 + 0.15}] [expr {$cy - 0.25}] [expr {$var_x1 - 0.15}] [expr {$cy + 0.25}]
    for {set side 0} {$side <= $var_cols} {incr side} {
        set x [expr {$var_x0 + 0.265 + $side * $var_w}]
        both m1 [expr {$x - 0.145}] [expr {$cy - 1.96}] [expr {$x + 0.145}] [expr {$cy + 1.96}]
        both viali [expr {$x - 0.085}] [expr {$cy - 1.9}] [expr {$x + 0.085}] [expr {$cy + 1.9}]
    }
}
rect m1 [expr {$var_x0 + 0.15}] -22.5 [expr {$var_x0 + 0.38}] 22.5
rect m1 [expr {$var_x1 - 0.38}] [expr {-$ring_top}] [expr {$var_x1 - 0.15}] $ring_top
rect nwell $var_x0 [expr {-$var_top}] $var_x1 $var_top

# draw the slices
puts "rubvco_bank: units and switches"
set slice_x0 89.0
set pitch 15.5
set bits {2 1 2 0 2 1 2}
set pulldown_slice {0 2 1 4 2 0}
array set line_y {g0 3.3 g1 4.1 g2 4.9 a0 5.7 a1 6.5 a2 7.3}
set half_offset 2.75
set ring_edge [expr {$half_offset + 2.375}]

for {set i 0} {$i < 7} {incr i} {
    set xc [expr {$slice_x0 + $i * $pitch}]
    set bit [lindex $bits $i]
    place cp$i $mim [expr {$xc - 6.3}] 8.2 N w 12.2 l 12.2
    place cn$i $mim [expr {$xc - 6.3}] -20.8 upsidedown w 12.2 l 12.2

    # Draw the switch as two halves of 8 fingers, the right one turned
    # over, each in its own ring. The left half has its outer strips on c
    # and the right half on a, so a and c hold the same diffusion.
    foreach half {0 1} side {-1 1} orient {N "rotate 180"} {
        set centre [expr {$xc + $side * $half_offset}]
        place ms${i}_$half $mos_nfet [expr {$centre - 2.755}] -3.05 $orient w 4 l 0.15 nf 8 viagl 100 viagr 100

        # strap each strip to a or c
        for {set strip 0} {$strip <= 8} {incr strip} {
            set x [expr {$centre - 2.035 + 0.48 * $strip}]
            if {($strip + $half) % 2} { set y1 0.265; set y2 1.765 } else { set y1 -1.765; set y2 -0.265 }
            rect m1 [expr {$x - 0.015}] [expr {$y1 - 0.03}] [expr {$x + 0.245}] [expr {$y2 + 0.03}]
            rect v1 [expr {$x - 0.015}] $y1 [expr {$x + 0.245}] $y2
        }

        # strap the gates of the half and take them to the bit line
        both m1 [expr {$centre - 1.825}] 2.16 [expr {$centre + 1.825}] 2.39
        set y $line_y(g$bit)
        both m1 [expr {$centre - 0.15}] 2.16 [expr {$centre + 0.15}] [expr {$y + 0.4}]
        bvia v1 [expr {$centre - 0.15}] [expr {$y + 0.05}] [expr {$centre + 0.15}] [expr {$y + 0.35}]
    }
    rect m1 [expr {$xc - 0.4}] -0.25 [expr {$xc + 0.4}] 0.25
    both m2 [expr {$xc - 4.95}] 0.205 [expr {$xc + 4.95}] 1.825
    bvia v2 [expr {$xc - 4.7}] 0.3 [expr {$xc + 4.7}] 1.73

    # rise into the bottom plates
    both m3 [expr {$xc - 4.0}] 0.25 [expr {$xc + 4.0}] 8.3
    set y [expr {$line_y(a$bit) + 0.06}]
    bvia v2 [expr {$xc - 3.8}] $y [expr {$xc + 3.8}] [expr {$y + 0.28}]

    # tie the top plates to metal 5
    bvia v4 [expr {$xc - 5.5}] 9.0 [expr {$xc + 5.5}] 20.0

    # join the switch rings
    if {$i < 6} {
        rect m1 [expr {$xc + $ring_edge}] -0.25 [expr {$xc + $pitch - $ring_edge}] 0.25
    }
}
rect m1 78.76 -0.25 [expr {$slice_x0 - $ring_edge}] 0.25
set xc_last [expr {$slice_x0 + 6 * $pitch}]
rect m1 [expr {$xc_last + $ring_edge}] -0.25 225.7 0.25

# place the pull-downs
for {set bit 0} {$bit < 3} {incr bit} {
    set x [expr {$slice_x0 + [lindex $pulldown_slice [expr {2 * $bit + 1}]] * $pitch + 6.7}]
    place ma$bit $mos_nfet $x 0.35 N w 0.5 l 0.15 nf 1 viagl 100
    place mc$bit $mos_nfet $x -2.95 upsidedown w 0.5 l 0.15 nf 1 viagl 100
    both m1 [expr {$x + 0.15}] 1.45 [expr {$x + 0.95}] 1.85
    both m1 [expr {$x + 0.15}] 0.25 [expr {$x + 0.38}] 0.7
    both m1 [expr {$x + 0.91}] 0.94 [expr {$x + 1.2}] 1.24
    set y $line_y(a$bit)
    both m1 [expr {$x + 1.16}] 1.45 [expr {$x + 2.0}] 1.85
    both m1 [expr {$x + 1.7}] 1.45 [expr {$x + 2.0}] [expr {$y + 0.4}]
    bvia v1 [expr {$x + 1.7}] [expr {$y + 0.05}] [expr {$x + 2.0}] [expr {$y + 0.35}]
    set y $line_y(g$bit)
    both m1 [expr {$x + 0.91}] 2.06 [expr {$x + 1.2}] [expr {$y + 0.4}]
    bvia v1 [expr {$x + 0.91}] [expr {$y + 0.05}] [expr {$x + 1.2}] [expr {$y + 0.35}]
}

# Route the secondary on metal 5, with the ports where the varactor and unit
# currents divide. The strips over the varactors are of least width and
# stack down only on every sixth column, because continuous m3 and m4 under
# them added about 10 fF a side in extraction.
foreach sign {1 -1} {
    for {set row 1} {$row < $var_rows} {incr row} {
        set edge [expr {$var_y0 + $row * $var_h}]
        rect m5 [expr {$var_x0 + 0.5}] [expr {$sign * ($edge - 0.82)}] 83.0 [expr {$sign * ($edge + 0.82)}]
    }
    rect m5 80.0 [expr {$sign * ($var_y0 + $var_h - 0.82)}] 83.0 [expr {$sign * 20.4}]
    rect m5 80.0 [expr {$sign * 8.6}] 83.2 [expr {$sign * 20.4}]
    for {set i 0} {$i < 7} {incr i} {
        set xc [expr {$slice_x0 + $i * $pitch}]
        rect m5 [expr {$xc - 5.905}] [expr {$sign * 8.6}] [expr {$xc + 5.905}] [expr {$sign * 20.4}]
        if {$i < 6} {
            rect m5 [expr {$xc + 5.0}] [expr {$sign * 12.5}] [expr {$xc + $pitch - 5.0}] [expr {$sign * 16.5}]
        }
    }
}

# run the bit lines out
puts "rubvco_bank: bias and drivers"
array set gate_x {2 190.6 1 191.4 0 192.2}
array set node_x {0 193.0 1 193.8 2 194.6}
array set ra_y {2 9.4 1 12.0 0 14.6}
set ra_x 195.8
for {set bit 0} {$bit < 3} {incr bit} {
    both m2 84.4 $line_y(g$bit) [expr {$gate_x($bit) + 0.46}] [expr {$line_y(g$bit) + 0.4}]
    bvia v2 $gate_x($bit) [expr {$line_y(g$bit) + 0.06}] [expr {$gate_x($bit) + 0.4}] [expr {$line_y(g$bit) + 0.34}]
    both m2 84.4 $line_y(a$bit) [expr {$node_x($bit) + 0.46}] [expr {$line_y(a$bit) + 0.4}]
    bvia v2 $node_x($bit) [expr {$line_y(a$bit) + 0.06}] [expr {$node_x($bit) + 0.4}] [expr {$line_y(a$bit) + 0.34}]

    # take a and c to RA and RC
    set y [expr {$ra_y($bit) + 1.005}]
    both m3 $node_x($bit) $line_y(a$bit) [expr {$node_x($bit) + 0.4}] [expr {$y + 0.2}]
    bvia v2 $node_x($bit) [expr {$y - 0.14}] [expr {$node_x($bit) + 0.4}] [expr {$y + 0.14}]
    both m2 $node_x($bit) [expr {$y - 0.2}] [expr {$ra_x + 2.4}] [expr {$y + 0.2}]
    place ra$bit $res $ra_x $ra_y($bit) "rotate 90" w 0.35 l 20 viagl 100
    place rc$bit $res $ra_x [expr {-$ra_y($bit) - 2.01}] "rotate 90; upsidedown" w 0.35 l 20 viagl 100
    term [expr {$ra_x + 1.913}] $y
    term [expr {$ra_x + 1.913}] [expr {-$y}]
}

# tie the RA and RC rings
both m1 221.2 10.9 221.5 22.5

# place the long resistors
set band_x 82.0
set band_y0 23.5
set band_rows {rg2 rg1 rg0 rb2 rt2 rb1 rt1 rb0 rt0}
for {set row 0} {$row < 9} {incr row} {
    set y [expr {$band_y0 + 2.6 * $row}]
    place [lindex $band_rows $row] $res $band_x $y "rotate 90" w 0.35 l 100 viagl 100
}
rect m1 82.3 22.0 82.6 [expr {$band_y0 + 8 * 2.6 + 1.86}]
rect m1 187.2 22.0 187.5 [expr {$band_y0 + 8 * 2.6 + 1.86}]
set left_end [expr {$band_x + 1.913}]
set right_end [expr {$band_x + 103.908}]

# join each divider on metal 4
array set cm_x {0 20.0 1 36.0 2 52.0}
array set vmid_x {2 222.6 1 223.4 0 224.2}
for {set bit 0} {$bit < 3} {incr bit} {
    set y [expr {$band_y0 + 2.6 * (7 - 2 * $bit)}]
    term $left_end [expr {$y + 1.005}]
    term $left_end [expr {$y + 2.6 + 1.005}]
    rect m2 83.2 [expr {$y + 0.79}] 84.6 [expr {$y + 2.6 + 1.22}]
    stack {v2 v3} 83.3 [expr {$y + 1.9}] 84.5 [expr {$y + 2.5}]
    set line [expr {$y + 1.9}]
    rect m4 [expr {$cm_x($bit) + 6.0}] $line [expr {$vmid_x($bit) + 0.4}] [expr {$line + 0.6}]

    # place the divider capacitor
    place cm$bit $mim $cm_x($bit) $band_y0 sideways w 12 l 12
    rect m4 [expr {$cm_x($bit) + 6.0}] 35.0 [expr {$cm_x($bit) + 6.6}] [expr {$line + 0.6}]
    rect m3 [expr {$cm_x($bit) + 5.0}] 21.9 [expr {$cm_x($bit) + 9.0}] 23.6
    stack {v1 v2} [expr {$cm_x($bit) + 5.1}] 22.05 [expr {$cm_x($bit) + 8.9}] 22.45

    # take vmid to RA and RC
    rect m4 $vmid_x($bit) [expr {-$ra_y($bit) - 1.4}] [expr {$vmid_x($bit) + 0.4}] [expr {$line + 0.6}]
    set y [expr {$ra_y($bit) + 1.005}]
    term [expr {$ra_x + 23.908}] $y m3
    term [expr {$ra_x + 23.908}] [expr {-$y}] m3
    both m3 [expr {$ra_x + 23.4}] [expr {$y - 0.2}] [expr {$vmid_x($bit) + 0.4}] [expr {$y + 0.2}]
    bvia v3 $vmid_x($bit) [expr {$y - 0.2}] [expr {$vmid_x($bit) + 0.4}] [expr {$y + 0.2}]
}

# tie the RG and RB ends
for {set bit 0} {$bit < 3} {incr bit} {
    set y [expr {$band_y0 + 2.6 * (2 - $bit) + 0.88}]
    rect m1 82.45 $y $left_end [expr {$y + 0.25}]
    set y [expr {$band_y0 + 2.6 * (7 - 2 * $bit) + 0.88}]
    rect m1 $right_end $y 187.35 [expr {$y + 0.25}]
}

# draw the bit drivers
set tile_x 194.5
array set device_x {mjn 0 mjp 2.5 mip 5.1 min 7.6}
for {set bit 0} {$bit < 3} {incr bit} {
    set rt_y [expr {$band_y0 + 2.6 * (8 - 2 * $bit)}]
    set tile_y [expr {$rt_y + 0.595}]
    place mj${bit}n $mos_nfet [expr {$tile_x - 0.265}] [expr {$tile_y - 0.265}] N w 1 l 0.15 nf 1 viagl 100
    place mj${bit}p $mos_pfet [expr {$tile_x + 2.235}] [expr {$tile_y - 0.265}] N w 2 l 0.5 nf 1 viagl 100
    place mi${bit}p $mos_pfet [expr {$tile_x + 4.835}] [expr {$tile_y - 0.265}] N w 2 l 0.15 nf 1 viagl 100
    place mi${bit}n $mos_nfet [expr {$tile_x + 7.335}] [expr {$tile_y - 0.265}] N w 1 l 0.15 nf 1 viagl 100

    # grow the spare gate contacts
    foreach {device pad} {mjn 1.945 mip 3.035 min 1.945} {
        set x [expr {$tile_x + $device_x($device)}]
        rect m1 [expr {$x + 0.645}] [expr {$tile_y + $pad}] [expr {$x + 0.935}] [expr {$tile_y + $pad + 0.3}]
    }

    # tie the sources
    foreach device {mjn mjp mip min} {
        set x [expr {$tile_x + $device_x($device)}]
        rect m1 [expr {$x - 0.115}] [expr {$tile_y + 0.9}] [expr {$x + 0.685}] [expr {$tile_y + 1.7}]
    }

    # cut the gates and drains
    foreach device {mjn mip min} {
        set x [expr {$tile_x + $device_x($device)}]
        rect m1 [expr {$x + 0.645}] [expr {$tile_y + 0.2}] [expr {$x + 0.935}] [expr {$tile_y + 0.625}]
        via v1 [expr {$x + 0.66}] [expr {$tile_y + 0.25}] [expr {$x + 0.92}] [expr {$tile_y + 0.57}]
    }
    set x [expr {$tile_x + 2.5}]
    rect m1 [expr {$x + 0.735}] [expr {$tile_y + 0.2}] [expr {$x + 1.195}] [expr {$tile_y + 0.625}]
    via v1 [expr {$x + 0.75}] [expr {$tile_y + 0.25}] [expr {$x + 1.18}] [expr {$tile_y + 0.57}]
    foreach {device stripe y} {mjn 0.895 1.2 mip 0.895 1.2 min 0.895 1.2 mjp 1.245 2.2} {
        set x [expr {$tile_x + $device_x($device) + $stripe}]
        rect m1 [expr {$x - 0.015}] [expr {$tile_y + $y - 0.06}] [expr {$x + 0.245}] [expr {$tile_y + $y + 0.46}]
        rect v1 [expr {$x - 0.015}] [expr {$tile_y + $y}] [expr {$x + 0.245}] [expr {$tile_y + $y + 0.4}]
    }

    # bring b in
    rect m2 [expr {$tile_x + 5.7}] [expr {$tile_y + 0.19}] 226.5 [expr {$tile_y + 0.63}]

    # route gb to RT
    rect m2 [expr {$tile_x + 3.235}] [expr {$tile_y + 1.14}] [expr {$tile_x + 8.785}] [expr {$tile_y + 1.66}]
    rect m2 [expr {$tile_x + 3.235}] [expr {$tile_y + 0.19}] [expr {$tile_x + 3.7}] [expr {$tile_y + 1.66}]
    rect m2 [expr {$right_end - 0.6}] [expr {$tile_y + 0.19}] [expr {$tile_x + 3.7}] [expr {$tile_y + 0.63}]
    term $right_end [expr {$rt_y + 1.005}]

    # route g to its line
    rect m2 [expr {$tile_x + 0.82}] [expr {$tile_y + 2.14}] [expr {$tile_x + 4.05}] [expr {$tile_y + 2.66}]
    rect m2 [expr {$tile_x + 0.82}] [expr {$tile_y + 1.14}] [expr {$tile_x + 1.2}] [expr {$tile_y + 2.66}]
    rect m2 [expr {$gate_x($bit) - 0.06}] [expr {$tile_y + 2.14}] [expr {$tile_x + 1.2}] [expr {$tile_y + 2.66}]
    via v2 $gate_x($bit) [expr {$tile_y + 2.2}] [expr {$gate_x($bit) + 0.4}] [expr {$tile_y + 2.6}]
    rect m3 $gate_x($bit) [expr {-$line_y(g$bit) - 0.4}] [expr {$gate_x($bit) + 0.4}] [expr {$tile_y + 2.66}]

    # route g to RG
    set y [expr {$band_y0 + 2.6 * (2 - $bit) + 1.005}]
    term $right_end $y
    rect m2 [expr {$right_end - 0.5}] [expr {$y - 0.2}] [expr {$gate_x($bit) + 0.46}] [expr {$y + 0.2}]
    via v2 $gate_x($bit) [expr {$y - 0.14}] [expr {$gate_x($bit) + 0.4}] [expr {$y + 0.14}]
}

# run the driver rails
foreach col {0 7.6} {
    set x [expr {$tile_x + $col}]
    rect m1 [expr {$x - 0.115}] 22.0 [expr {$x + 0.115}] [expr {$band_y0 + 20.8 + 0.595 + 2.545}]
}
foreach col {2.5 5.1} {
    set x [expr {$tile_x + $col}]
    rect m1 [expr {$x - 0.115}] [expr {$band_y0 + 10.4 + 0.595}] [expr {$x + 0.115}] 49.8
}
rect m1 [expr {$tile_x + 2.385}] 49.3 226.5 49.8
rect nwell [expr {$tile_x + 2.235}] [expr {$band_y0 + 10.4 + 0.33}] [expr {$tile_x + 6.945}] [expr {$band_y0 + 20.8 + 4.52}]

# close the vss rails
both m1 [expr {$var_x0 + 0.15}] 22.0 225.7 22.5
rect m1 225.2 -22.5 225.7 22.5

# label the ports and probed nets
proc pin {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}
pin sec_p m5 81.5 14.0 1
pin sec_n m5 81.5 -14.0 2
for {set bit 0} {$bit < 3} {incr bit} {
    set tile_y [expr {$band_y0 + 2.6 * (8 - 2 * $bit) + 0.595}]
    pin b$bit m2 226.2 [expr {$tile_y + 0.41}] [expr {3 + $bit}]
    pin a$bit m2 85.0 [expr {$line_y(a$bit) + 0.2}] 0
    pin c$bit m2 85.0 [expr {-$line_y(a$bit) - 0.2}] 0
    pin g$bit m2 85.0 [expr {$line_y(g$bit) + 0.2}] 0
}
pin vdd m1 226.2 49.55 6
pin vss m1 225.45 0 7

select top cell
puts "rubvco_bank: writing rubvco_bank.gds"
gds write rubvco_bank.gds
quit -noprompt
