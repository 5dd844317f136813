# Main capacitor DAC half

file delete -force cdac.gds cdac.lef
source ../../layout/primitives.tcl
drc off
snap internal
cellname rename (UNNAMED) cdac
load cdac

# Unit grid
# Neighbouring plates of different nets need 1.34 um from metal3 to the other capm, and each plate
# has a 0.53 um tab below it for its via2, which sets the row pitch.
set px 3.5
set py 3.9
set trim_size 1.25

# Array contents, rows from the bottom, columns 0 to 19 (MSB centroid 0 to 7, node X block 8 to 19)
# Capacitors 8 to 5 are point-symmetric about the centre of columns 0 to 7; D is a dummy on vss.
set msb {
    {7 6 8 8 8 8 8 7}
    {8 7 8 5 D 8 7 6}
    {6 7 8 4 5 8 7 8}
    {7 8 8 8 8 8 6 7}
}
set lsb {
    {3 2 3 1}
    {2 3 0 3}
    {3 9 3 2}
    {1 3 2 3}
}
set bridge_rows {0 1 2}
proc unit_net {r c} {
    global msb lsb bridge_rows
    if {$c < 8} {
        return [lindex $msb $r $c]
    }
    if {$c == 8} {
        if {$r == 3} {
            return T
        }
        return [expr {[lsearch $bridge_rows $r] >= 0 ? "B" : "E"}]
    }
    if {$c >= 12 && $c <= 15} {
        return [lindex $lsb $r [expr {$c - 12}]]
    }
    return G
}

# Capm corner of unit (r, c)
proc ux {c} { global px; return [expr {$c * $px}] }
proc uy {r} { global py; return [expr {$r * $py}] }

# Track gap of each column
# The LSB columns carry three nets each, so each takes a gap of its own.
proc track_gap {c} {
    if {$c >= 12 && $c <= 15} {
        return [dict get {12 11 13 12 14 14 15 15} $c]
    }
    return [expr {$c % 2 == 0 ? $c : $c - 1}]
}
proc gap_x {g} { global px; return [expr {$g * $px + 2.75}] }

puts "cdac: drawing the array"

# Draw one unit plate with its capm and a single top-plate contact
# The contact is one 0.32 um via3 because every square micron of metal4 over the plate is
# extracted as parasitic onto the plate, and on node X that does not follow the MIM corner.
proc unit_plate {x y {width 2.0} {height 2.0}} {
    paint_box m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $width + 0.14}] [expr {$y + $height + 0.14}]
    paint_box mimcap $x $y [expr {$x + $width}] [expr {$y + $height}]
}
proc unit_contact {cx cy} {
    paint_pad mimcc $cx $cy 0.16 0.16
    paint_pad m4 $cx $cy 0.165 0.165
}

# Draw the bottom tab and its via2 below a plate, at offset dx from the capm corner
proc unit_tab {x y dx} {
    set tx [expr {$x + $dx}]
    paint_box m3 [expr {$tx - 0.2}] [expr {$y - 0.53}] [expr {$tx + 0.2}] $y
    paint_via2 $tx [expr {$y - 0.33}]
}

# Dummy ring, with the tabs facing out onto one metal3 frame on vss
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 20} {incr c} {
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 19} continue
        set x [ux $c]
        set y [uy $r]
        unit_plate $x $y
        if {$r == -1} {
            paint_box m3 [expr {$x - 0.14}] [expr {$y - 0.9}] [expr {$x + 2.14}] $y
            set vx [expr {$x + 1.0}]
            set vy [expr {$y - 0.5}]
            unit_contact $vx [expr {$y + 0.24}]
            paint_box m4 [expr {$vx - 0.165}] [expr {$vy - 0.25}] [expr {$vx + 0.165}] [expr {$y + 0.4}]
        } elseif {$r == 4} {
            paint_box m3 [expr {$x - 0.14}] [expr {$y + 2.0}] [expr {$x + 2.14}] [expr {$y + 2.9}]
            set vx [expr {$x + 1.0}]
            set vy [expr {$y + 2.5}]
            unit_contact $vx [expr {$y + 1.76}]
            paint_box m4 [expr {$vx - 0.165}] [expr {$y + 1.6}] [expr {$vx + 0.165}] [expr {$vy + 0.25}]
        } elseif {$c == -1} {
            paint_box m3 [expr {$x - 0.9}] [expr {$y - 0.14}] $x [expr {$y + 2.14}]
            set vx [expr {$x - 0.5}]
            set vy [expr {$y + 1.0}]
            unit_contact [expr {$x + 0.24}] $vy
            paint_box m4 [expr {$vx - 0.25}] [expr {$vy - 0.165}] [expr {$x + 0.4}] [expr {$vy + 0.165}]
        } else {
            paint_box m3 [expr {$x + 2.0}] [expr {$y - 0.14}] [expr {$x + 2.9}] [expr {$y + 2.14}]
            set vx [expr {$x + 2.5}]
            set vy [expr {$y + 1.0}]
            unit_contact [expr {$x + 1.76}] $vy
            paint_box m4 [expr {$x + 1.6}] [expr {$vy - 0.165}] [expr {$vx + 0.25}] [expr {$vy + 0.165}]
        }
        paint_via3 $vx $vy
        if {($c == -1 || $c == 20) && ($r == -1 || $r == 4)} {
            set x1 [expr {$c == -1 ? $x - 0.9 : $x - 0.14}]
            set x2 [expr {$c == -1 ? $x + 2.14 : $x + 2.9}]
            set y1 [expr {$r == -1 ? $y - 0.9 : $y - 0.14}]
            set y2 [expr {$r == -1 ? $y + 2.14 : $y + 2.9}]
            paint_box m3 $x1 $y1 $x2 $y2
        }
    }
}
set ring_x1 [expr {[ux -1] - 0.9}]
set ring_x2 [expr {[ux 20] + 2.9}]
set ring_y1 [expr {[uy -1] - 0.9}]
set ring_y2 [expr {[uy 4] + 2.9}]
paint_box m3 $ring_x1 $ring_y1 [expr {$ring_x1 + 0.4}] $ring_y2
paint_box m3 [expr {$ring_x2 - 0.4}] $ring_y1 $ring_x2 $ring_y2
paint_box m3 $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.4}]
paint_box m3 $ring_x1 [expr {$ring_y2 - 0.4}] $ring_x2 $ring_y2

# Core units: plates, top-plate contacts and bottom tabs
# Every unit faces exactly one riser or spine, so each one carries the same parasitic.
set lane_a -0.33
set lane_b -1.55
set track_offsets {-0.42 0.0 0.42}
array set gap_nets {}
set x_contacts {}
set top_contacts {}
set units {}
for {set r 0} {$r <= 3} {incr r} {
    for {set c 0} {$c <= 19} {incr c} {
        set net [unit_net $r $c]
        if {$net eq "E"} continue
        set x [ux $c]
        set y [uy $r]
        if {$net eq "T"} {
            unit_plate $x $y $trim_size $trim_size
            unit_contact [expr {$x + $trim_size / 2.0}] [expr {$y + 0.24}]
            lappend x_contacts [list [expr {$x + $trim_size / 2.0}] [expr {$y + 0.24}] down]
        } else {
            unit_plate $x $y
        }
        if {$c < 8} {
            # Top plate contact on the riser side
            set left [expr {$c % 2 == 0}]
            set cx [expr {$left ? $x + 0.24 : $x + 1.76}]
            if {$net ne "D"} {
                unit_contact $cx [expr {$y + 1.0}]
                lappend top_contacts [list $cx [expr {$y + 1.0}] [expr {$left ? "left" : "right"}]]
            }
        } elseif {$net ne "T"} {
            # Node X contact on the spine side
            if {$r % 2 == 0} {
                unit_contact [expr {$x + 1.0}] [expr {$y + 1.76}]
                lappend x_contacts [list [expr {$x + 1.0}] [expr {$y + 1.76}] up]
            } else {
                unit_contact [expr {$x + 1.0}] [expr {$y + 0.24}]
                lappend x_contacts [list [expr {$x + 1.0}] [expr {$y + 0.24}] down]
            }
        }
        lappend units [list $r $c $net]
    }
}

# Bridge bottom plates on the top plate, through a tab and via3 to the riser beside them
# The bridge has its capm on X, so that its metal3 plate, whose parasitic to the substrate is about
# 0.5 fF, loads the top plate instead of X. Each tab faces a gap without a spine.
set bridge_riser [gap_x 7]
set bridge_tab_ys {}
set bridge_tab_x [expr {[ux 8] + 0.35}]
foreach r $bridge_rows {
    set y [uy $r]
    if {$r == 1} {
        set ty [expr {$y + 2.28}]
        paint_box m3 [expr {$bridge_tab_x - 0.25}] [expr {$y + 2.0}] [expr {$bridge_tab_x + 0.25}] [expr {$y + 2.53}]
    } else {
        set ty [expr {$y - 0.28}]
        paint_box m3 [expr {$bridge_tab_x - 0.25}] [expr {$y - 0.53}] [expr {$bridge_tab_x + 0.25}] $y
    }
    paint_via3 $bridge_tab_x $ty
    paint_wire m4 0.33 $bridge_tab_x $ty $bridge_riser $ty
    lappend bridge_tab_ys $ty
}

# The dummy inside the centroid ties its capm to its own tab
set x [ux 4]
set y [uy 1]
unit_contact [expr {$x + 1.7}] [expr {$y + 0.24}]
paint_wire m4 0.33 [expr {$x + 1.7}] [expr {$y + 0.24}] [expr {$x + 1.7}] [expr {$y - 0.3}]
paint_via3 [expr {$x + 1.7}] [expr {$y - 0.3}]

puts "cdac: wiring the bottom plates"

# Bottom plates down to tracks in the gaps
# Units left of their track gap use lane a and units right of it lane b, so two jogs never cross.
set bottom_nets {}
foreach unit $units {
    lassign $unit r c net
    if {$net eq "B"} continue
    set bnet [expr {$net eq "D" || $net eq "G" || $net eq "T" ? "vss" : "b$net"}]
    set g [track_gap $c]
    set left [expr {$c == $g}]
    if {![info exists gap_nets($g)]} {
        set gap_nets($g) {}
    }
    if {[lsearch $gap_nets($g) $bnet] < 0} {
        lappend gap_nets($g) $bnet
    }
    if {[lsearch $bottom_nets $bnet] < 0} {
        lappend bottom_nets $bnet
    }
    set slot [lsearch $gap_nets($g) $bnet]
    if {$slot > 2} {
        error "gap $g carries more than three nets: $gap_nets($g)"
    }
    set tx [expr {[gap_x $g] + [lindex $track_offsets $slot]}]
    set x [ux $c]
    set y [uy $r]
    if {$net eq "T"} {
        set dx [expr {$trim_size - 0.3}]
    } else {
        set dx [expr {$left ? 1.7 : 0.3}]
    }
    unit_tab $x $y $dx
    if {$left} {
        set ly [expr {$y + $lane_a}]
        paint_wire m2 0.28 [expr {$x + $dx}] $ly $tx $ly
    } else {
        set ly [expr {$y + $lane_b}]
        paint_wire m2 0.28 [expr {$x + $dx}] [expr {$y + $lane_a}] [expr {$x + $dx}] $ly
        paint_wire m2 0.28 [expr {$x + $dx}] $ly $tx $ly
    }
    paint_via1 $tx $ly
    set key "$g,$slot"
    if {![info exists track_top($key)] || $ly > $track_top($key)} {
        set track_top($key) $ly
    }
    set track_net($key) $bnet
}

# Collection lines below the ring, one per bottom-plate net
set line_order {b8 b7 b6 b5 b4 b3 b2 b1 b0 b9 vss}
set line_y0 -5.5
proc line_y {net} {
    global line_order line_y0
    return [expr {$line_y0 - 0.55 * [lsearch $line_order $net]}]
}
array set line_xs {}
foreach key [array names track_top] {
    lassign [split $key ,] g slot
    set net $track_net($key)
    set tx [expr {[gap_x $g] + [lindex $track_offsets $slot]}]
    set ly [line_y $net]
    paint_wire m1 0.2 $tx $track_top($key) $tx $ly
    paint_via1 $tx $ly
    lappend line_xs($net) $tx
    lappend array_tracks $tx
}

puts "cdac: wiring the top plate and node X"

# Top plate risers and bus on metal4
set risers {-1 1 3 5 7}
set bus_y [expr {[uy 3] + 2.95}]
foreach g $risers {
    set rx [gap_x $g]
    set riser_y1 [expr {[uy 0] + 1.0}]
    if {$g == 7} {
        set riser_y1 [tcl::mathfunc::min $riser_y1 {*}$bridge_tab_ys]
    }
    paint_wire m4 0.33 $rx $riser_y1 $rx $bus_y
}
paint_wire m4 0.33 [gap_x -1] $bus_y [gap_x 7] $bus_y
foreach contact $top_contacts {
    lassign $contact cx cy side
    set rx [expr {$side eq "left" ? $cx - 0.24 - 0.75 : $cx - 1.76 + 2.75}]
    paint_wire m4 0.33 $cx $cy $rx $cy
}
set top_x [gap_x 3]
paint_wire m4 0.33 $top_x $bus_y $top_x [expr {$ring_y2 + 0.5}]
paint_label top m4 $top_x [expr {$ring_y2 + 0.4}] 0

# Node X spines in two row gaps, joined beyond the last column
set spine_low [expr {[uy 0] + 2.95}]
set spine_high [expr {[uy 2] + 2.95}]
set spine_x1 [expr {[ux 8] + $trim_size / 2.0}]
set join_x [gap_x 19]
set x_width 0.3
paint_wire m4 $x_width $spine_x1 $spine_high $join_x $spine_high
paint_wire m4 $x_width [expr {[ux 8] + 1.0}] $spine_low $join_x $spine_low
paint_wire m4 $x_width $join_x $spine_low $join_x $spine_high
foreach contact $x_contacts {
    lassign $contact cx cy
    set sy [expr {$cy < [uy 2] ? $spine_low : $spine_high}]
    paint_wire m4 $x_width $cx $cy $cx $sy
}
set exit_y [expr {[uy 1] + 2.95}]

puts "cdac: drawing the bit drivers"

# Channel tracks of the driver row, from the array down
array set track_y {
    b0t -11.6 bus -12.15 vss0 -12.7 mid -13.25 cm -13.8
    vg -18.5 dng1 -19.05 upb1 -19.6 dnc1 -20.15 b1t -20.7 vref -21.25
    upb2 -25.2 vdd -25.75 dnb2 -26.3 dng2 -26.85 dnc2 -27.4
    up3 -30.5 dn3 -31.05 dnb3 -31.6 dng3 -32.15 upb3 -32.7 vss3 -33.25 dnb3b -33.8 dng3b -34.35 dnc3 -34.9
    up4 -38.0 dn4 -38.55 dnb4 -39.1 dng4 -39.65
}
set global_tracks {bus vss0 cm vg vref vdd vss3}
set row_top {1 -14.3 2 -21.75 3 -27.9 4 -35.4}
set ptap_top -11.25
set ptap_bottom -40.3
set ntap_ref -24.4
set ntap_vdd -29.75
set row_x1 -6.0
set row_x2 79.5

# Place one transistor by its diffusion top, and return its strips and gate pad
proc fet {name model w l cx ytop} {
    set p [string match pfet* $model]
    set y0 [expr {$ytop - $w / 2.0 - ($p ? 0.18 : 0.155)}]
    place_device $name $cx $y0 sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc 0 botc 1
    set half [expr {$l / 2.0 + 0.145}]
    set gy [expr {$ytop - $w - ($p ? 0.32 : 0.275)}]
    return [list [expr {$cx - $half}] [expr {$cx + $half}] $cx $gy]
}

# Join a point to a channel track with a metal1 stub
proc stub {x y1 key track} {
    global track_y segments
    set ty $track_y($track)
    paint_wire m1 0.23 $x $y1 $x $ty
    paint_via1 $x $ty
    lappend segments($key,$track) $x
}

# Draw one row of transistors; each entry is name model w l left right gate
proc fet_row {key row x0 devices strips gates} {
    global row_top
    set ytop [dict get $row_top $row]
    set x [expr {$x0 + 0.6}]
    foreach device $devices {
        lassign $device name model w l left right gate
        set cx [expr {$x + ($l + 0.58) / 2.0}]
        lassign [fet $name $model $w $l $cx $ytop] xl xr xc gy
        stub $xl $ytop $key [dict get $strips $left]
        stub $xr $ytop $key [dict get $strips $right]
        stub $xc $gy $key [dict get $gates $gate]
        set x [expr {$x + $l + 0.58 + 0.6}]
    }
}

# Jumper between tracks of one net on metal3
proc jumper {key x tracks {extra {}}} {
    global track_y segments
    set ys {}
    foreach track $tracks {
        set y $track_y($track)
        paint_via2 $x $y
        lappend segments($key,$track) $x
        lappend ys $y
    }
    foreach y $extra {
        lappend ys $y
    }
    paint_wire m3 0.3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

set r1_strips {b b0t bus bus vss vss0 mid mid cm cm vcm mid}
set r1_gates {vg vg dng dng1 upb upb1 dnc dnc1 trkb dng1}
set r2_strips {b b1t vref vref}
set r2_gates {upb upb2}
set r3_strips {upb upb2 vdd vdd dnb dnb2 dng dng2 dnc dnc2 trkb dnb2 xrstb dng2 xrsti dnc2}
set r3_gates {up up3 dn dn3 dnb dnb3 dng dng3 trk up3 xrst dn3 xrstb dnb3}
set r4_strips {upb upb3 vss vss3 dnb dnb3b dng dng3b dnc dnc3 trkb upb3 xrstb dnb3b xrsti dng3b}
set r4_gates {up up4 dn dn4 dnb dnb4 dng dng4 trk up4 xrst dn4 xrstb dnb4}

# Split a width into equal parts of at most wmax
proc parts {w wmax} {
    set n [expr {int(ceil($w / $wmax - 1e-9))}]
    return [list $n [format %.3f [expr {$w / $n}]]]
}

# Bit drivers in bit order, each with its own switch widths
set bits {8 7 6 5 4 3 2 1 0 9}
set widths {
    8 {6.72 1.6 2.4} 7 {3.36 0.8 1.2} 6 {1.68 0.42 0.6} 5 {0.84 0.42 0.42} 4 {0.42 0.42 0.42}
    3 {3.36 0.8 1.2} 2 {1.68 0.42 0.6} 1 {0.84 0.42 0.42} 0 {0.42 0.42 0.42} 9 {0.42 0.42 0.42}
}
set slot_width 7.5
set slot 0
foreach bit $bits {
    lassign [dict get $widths $bit] wsw wref wcm
    set x0 [expr {-3.5 + $slot * $slot_width}]
    set key d$bit
    set r1 {}
    lassign [parts $wsw 3.36] n w
    for {set i 0} {$i < $n} {incr i} {
        lappend r1 [list xbit${bit}_sw$i nfet_01v8 $w 0.15 bus b vg]
    }
    lappend r1 [list xbit${bit}_gnd nfet_01v8 0.42 0.15 b vss dng]
    lappend r1 [list xbit${bit}_cmu nfet_01v8_lvt $wcm 0.15 b mid upb]
    lappend r1 [list xbit${bit}_cmd nfet_01v8_lvt $wcm 0.15 mid cm dnc]
    fet_row $key 1 $x0 $r1 $r1_strips $r1_gates
    fet_row $key 2 $x0 [list [list xbit${bit}_ref pfet_01v8_lvt $wref 0.35 b vref upb]] $r2_strips $r2_gates
    fet_row $key 3 $x0 [list \
        [list xbit${bit}_upi_p pfet_01v8 0.84 0.15 upb vdd up] \
        [list xbit${bit}_dni_p pfet_01v8 0.84 0.15 dnb vdd dn] \
        [list xbit${bit}_dng_p pfet_01v8 0.42 1 dng vdd dnb] \
        [list xbit${bit}_dnc_p pfet_01v8 0.42 1 dnc vdd dng]] $r3_strips $r3_gates
    fet_row $key 4 $x0 [list \
        [list xbit${bit}_upi_n nfet_01v8 0.42 1.5 upb vss up] \
        [list xbit${bit}_dni_n nfet_01v8 0.42 0.15 dnb vss dn] \
        [list xbit${bit}_dng_n nfet_01v8 1.68 0.15 dng vss dnb] \
        [list xbit${bit}_dnc_n nfet_01v8 1.68 0.15 dnc vss dng]] $r4_strips $r4_gates

    # Join the driver's own nets between channels
    set jx [expr {$x0 + 0.45}]
    jumper $key $jx {b0t b1t}
    jumper $key [expr {$jx + 1.0}] {upb1 upb2 upb3}
    jumper $key [expr {$jx + 2.0}] {dng1 dng2 dng3 dng3b dng4}
    jumper $key [expr {$jx + 3.0}] {dnc1 dnc2 dnc3}
    jumper $key [expr {$jx + 4.0}] {dnb2 dnb3 dnb3b dnb4}
    jumper $key [expr {$jx + 5.0}] {up3 up4}
    jumper $key [expr {$jx + 6.0}] {dn3 dn4}

    # Riser from the driver to its collection line, clear of the array's tracks
    set net b$bit
    set rx ""
    foreach candidate {6.95 0.95 2.0 3.0 4.0 5.0 6.0 1.5 2.5 3.5 4.5 5.5 6.5} {
        set cx [expr {$x0 + $candidate}]
        set clear 1
        foreach tx $array_tracks {
            if {abs($tx - $cx) < 0.45} {
                set clear 0
            }
        }
        if {$clear} {
            set rx $cx
            break
        }
    }
    set ly [line_y $net]
    paint_wire m1 0.23 $rx $track_y(b0t) $rx $ly
    paint_via1 $rx $track_y(b0t)
    paint_via1 $rx $ly
    lappend segments($key,b0t) $rx
    lappend line_xs($net) $rx

    # Label the driver's control ports on their bottom tracks
    set xl [expr {$x0 + 0.45 + 5.0}]
    paint_label up$bit m2 $xl $track_y(up4) [expr {9 + 9 - $bit}]
    paint_label dn$bit m2 [expr {$xl + 1.0}] $track_y(dn4) [expr {19 + 9 - $bit}]
    incr slot
}

puts "cdac: drawing the control inverters and the X reset"

# Common vcm switch and the trk and xrst inverters beyond the last driver
set x0 [expr {-3.5 + 10 * $slot_width}]
set key ctl
set r1 {}
for {set i 0} {$i < 4} {incr i} {
    # The 8 um join is four parallel 2 um devices, so it fits the switch row
    lappend r1 [list xvcm_join_$i nfet_01v8_lvt 2.0 0.15 cm vcm trkb]
}
fet_row $key 1 $x0 $r1 $r1_strips $r1_gates
fet_row $key 3 $x0 [list \
    [list xtrk_p pfet_01v8 0.84 0.15 trkb vdd trk] \
    [list xxrst1_p pfet_01v8 0.84 0.15 xrstb vdd xrst] \
    [list xxrst2_p pfet_01v8 0.84 0.15 xrsti vdd xrstb]] $r3_strips $r3_gates
fet_row $key 4 $x0 [list \
    [list xtrk_n nfet_01v8 0.42 0.15 trkb vss trk] \
    [list xxrst1_n nfet_01v8 0.42 0.15 xrstb vss xrst] \
    [list xxrst2_n nfet_01v8 0.42 0.15 xrsti vss xrstb]] $r4_strips $r4_gates
set jx [expr {$x0 + 0.45}]
jumper $key $jx {dng1 dnb2 upb3}
jumper $key [expr {$jx + 1.0}] {dng2 dnb3 dnb3b dnb4}
jumper $key [expr {$jx + 2.0}] {up3 up4}
jumper $key [expr {$jx + 3.0}] {dn3 dn4}

# X reset beside the node X exit, outside the ring
set res_x 74.5
set res_top [expr {$exit_y - 0.25}]
lassign [fet xxres nfet_01v8 0.42 1 $res_x $res_top] xd xs xc gy
paint_wire m1 0.23 $xd $res_top $xd $exit_y
paint_stack $xd $exit_y 1 4
paint_wire m4 $x_width $join_x $exit_y $xd $exit_y
paint_label x m4 $xd $exit_y 29

set xrsti_x [expr {$x0 + 4.45}]
set vcm_x [expr {$x0 + 5.45}]
set vss_x [expr {$x0 + 6.45}]
set source_y [expr {$exit_y + 0.55}]
paint_wire m1 0.23 $xs $res_top $xs $source_y
paint_via1 $xs $source_y
paint_wire m2 0.26 $xs $source_y $vcm_x $source_y
set gate_y $gy
paint_via1 $xc $gate_y
paint_wire m2 0.26 $xc $gate_y $xrsti_x $gate_y
set tap_y [expr {$gate_y - 0.7}]
paint_box psd [expr {$res_x - 1.0}] [expr {$tap_y - 0.205}] [expr {$vss_x + 0.3}] [expr {$tap_y + 0.205}]
paint_box psc [expr {$res_x - 0.88}] [expr {$tap_y - 0.085}] [expr {$vss_x + 0.18}] [expr {$tap_y + 0.085}]
paint_box li [expr {$res_x - 0.96}] [expr {$tap_y - 0.165}] [expr {$vss_x + 0.26}] [expr {$tap_y + 0.165}]
paint_mcon $vss_x $tap_y
paint_via1 $vss_x $tap_y

# Take xrsti, vcm and vss up the right side on metal3
jumper $key $xrsti_x {dnc2 dng3b} [list $gate_y]
paint_via2 $xrsti_x $gate_y
jumper $key $vcm_x {mid} [list $source_y]
paint_via2 $vcm_x $source_y
jumper $key $vss_x {vss0} [list $tap_y]
paint_via2 $vss_x $tap_y

paint_label trk m2 [expr {$jx + 2.0}] $track_y(up4) 7
paint_label xrst m2 [expr {$jx + 3.0}] $track_y(dn4) 8
paint_label vcm m3 $vcm_x [expr {$source_y - 0.3}] 2

puts "cdac: drawing tracks, rails and taps"

# Local track segments
foreach name [array names segments] {
    lassign [split $name ,] key track
    if {[lsearch $global_tracks $track] >= 0} continue
    set xs $segments($name)
    set y $track_y($track)
    paint_box m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]
}

# Global rails across the whole row
foreach track $global_tracks {
    set y $track_y($track)
    paint_box m2 $row_x1 [expr {$y - 0.19}] $row_x2 [expr {$y + 0.19}]
}

# Collection lines
set vss_end -4.2
lappend line_xs(vss) $vss_end
foreach net $line_order {
    set ly [line_y $net]
    paint_box m2 [expr {[tcl::mathfunc::min {*}$line_xs($net)] - 0.19}] [expr {$ly - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$line_xs($net)] + 0.19}] [expr {$ly + 0.19}]
}

# Draw a tap strip on li, contacted to metal1 only at its ends
proc tap_strip {diff contact y x1 x2} {
    paint_box $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    paint_box $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
}
set tap_x1 [expr {$row_x1 + 0.25}]
set tap_x2 [expr {$row_x2 - 0.25}]
tap_strip psd psc $ptap_top $tap_x1 $tap_x2
tap_strip psd psc $ptap_bottom $tap_x1 $tap_x2
paint_box nwell $row_x1 -24.8 $row_x2 -21.35
tap_strip nsd nsc $ntap_ref $tap_x1 $tap_x2
paint_box nwell $row_x1 -30.15 $row_x2 -27.5
tap_strip nsd nsc $ntap_vdd $tap_x1 $tap_x2

# Supply columns at the left end
set vdd_end -4.8
set vref_end -5.4
set ring_tie [expr {$ring_y1 + 0.2}]
paint_wire m1 0.23 $vss_end $ring_tie $vss_end $ptap_bottom
paint_stack $vss_end $ring_tie 1 3
foreach y [list [line_y vss] $track_y(vss0) $track_y(vss3)] {
    paint_via1 $vss_end $y
}
paint_mcon $vss_end $ptap_top
paint_mcon $vss_end $ptap_bottom
paint_wire m1 0.23 $vdd_end $track_y(vdd) $vdd_end $ntap_vdd
paint_via1 $vdd_end $track_y(vdd)
paint_mcon $vdd_end $ntap_vdd
paint_wire m1 0.23 $vref_end $track_y(vref) $vref_end $ntap_ref
paint_via1 $vref_end $track_y(vref)
paint_mcon $vref_end $ntap_ref

# Ports and named nets
set lx [expr {$row_x1 + 0.2}]
paint_label vref m2 $lx $track_y(vref) 1
paint_label vss m2 $lx $track_y(vss0) 3
paint_label vdd m2 $lx $track_y(vdd) 4
paint_label vg m2 $lx $track_y(vg) 5
paint_label bus m2 $lx $track_y(bus) 6
foreach bit $bits {
    set net b$bit
    paint_label $net m2 [expr {[tcl::mathfunc::min {*}$line_xs($net)]}] [line_y $net] [expr {30 + 9 - $bit}]
}
paint_label cm m2 $lx $track_y(cm)

write_views cdac
quit -noprompt
