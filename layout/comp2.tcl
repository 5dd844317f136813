# Comp2 layout

source [file join [file dirname [info script]] primitives.tcl]

# Start the cell
cellname create comp2
load comp2
units microns
snap internal
drc off

# Place transistors
proc comp2_mos {name model w l nf x y args} {
    global comp2_dev
    place_device $name $x $y sky130::$model w $w l $l nf $nf guard 0 {*}$args
    set comp2_dev($name) [list $x $y $w $l $nf $model]
}

# With one row of gate contacts the generator recentres the cell, which moves the diffusion off the origin.
proc comp2_mos1 {name model w l nf x y args} {
    global comp2_dev
    set shift [expr {[string match *nfet* $model] ? 0.155 : -0.18}]
    place_device $name $x [expr {$y + $shift}] sky130::$model w $w l $l nf $nf guard 0 {*}$args
    set comp2_dev($name) [list $x $y $w $l $nf $model]
}

# Locate source and drain strips and gate bars
# The generator puts the strips at a pitch of l + 0.29, centred on the device.
proc comp2_sdx {name k} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc comp2_gatey {name side} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf model
    set offset [expr {[string match *nfet* $model] ? 0.275 : 0.32}]
    return [expr {$y + $side * ($w / 2.0 + $offset)}]
}

# Join gate pads on one side
proc comp2_gate {name side} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf
    set yg [comp2_gatey $name $side]
    set x1 [expr {[comp2_sdx $name 0] + 0.165}]
    set x2 [expr {[comp2_sdx $name $nf] - 0.165}]
    if {$x2 - $x1 < 0.3} {
        set x1 [expr {$x - 0.15}]
        set x2 [expr {$x + 0.15}]
    }
    paint_box met1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
    return $yg
}

# Drop a via on strip k
proc comp2_tap {name k y} {
    paint_via1 [comp2_sdx $name $k] $y
}

# Short a dummy to its gate bar
proc comp2_dummy {name side} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf
    set yg [comp2_gate $name $side]
    paint_box met1 [expr {[comp2_sdx $name 0] - 0.115}] [expr {$yg - 0.115}] [expr {[comp2_sdx $name $nf] + 0.115}] [expr {$yg + 0.115}]
    for {set k 0} {$k <= $nf} {incr k} {
        paint_vwire met1 [comp2_sdx $name $k] $y $yg 0.23
    }
    return $yg
}

# Draw a tap ring on li and met1
proc comp2_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side ax ay bx by
        paint_box $diff [expr {$ax - 0.21}] [expr {$ay - 0.21}] [expr {$bx + 0.21}] [expr {$by + 0.21}]
    }
    foreach side [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side ax ay bx by
        paint_box $cont [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        paint_box li [expr {$ax - 0.165}] [expr {$ay - 0.165}] [expr {$bx + 0.165}] [expr {$by + 0.165}]
        paint_box mcon [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        paint_box met1 [expr {$ax - 0.15}] [expr {$ay - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
    }
}

# Draw a common-centroid pair row
# The row is dummy, A, B, B, A, dummy. A gates are joined above the row and B gates below it.
proc comp2_pair {model w l nf y pitch names dy} {
    lassign $names dummyl a1 b1 b2 a2 dummyr
    set i 0
    foreach name $names {
        comp2_mos $name $model $w $l $nf [expr {($i - 2.5) * $pitch}] $y
        incr i
    }
    foreach {name side ydrain} [list $a1 1 [expr {$y + $dy}] $a2 1 [expr {$y + $dy}] $b1 -1 [expr {$y - $dy}] $b2 -1 [expr {$y - $dy}]] {
        set yg [comp2_gate $name $side]
        paint_via1 [comp2_sdx $name 0.5] $yg
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} {
                comp2_tap $name $k $ydrain
            } else {
                comp2_tap $name $k $y
            }
        }
    }
    set ytop [comp2_gatey $a1 1]
    set ybot [comp2_gatey $b1 -1]
    paint_hwire met2 $ytop [comp2_sdx $a1 0.5] [comp2_sdx $a2 0.5]
    paint_hwire met2 $ybot [comp2_sdx $b1 0.5] [comp2_sdx $b2 0.5]
    paint_hwire met2 [expr {$y + $dy}] [comp2_sdx $a1 0] [comp2_sdx $a2 $nf]
    paint_hwire met2 [expr {$y - $dy}] [comp2_sdx $a1 0] [comp2_sdx $a2 $nf]
    paint_hwire met2 $y [comp2_sdx $a1 0] [comp2_sdx $a2 $nf]
    foreach name [list $dummyl $dummyr] {
        comp2_dummy $name 1
    }
}

# Place a resistor array and locate its segments
# One generator call draws a row of equal segments in a p-tap ring. The wiring decides which
# segment belongs to which resistor.
proc comp2_resarray {name x y count length} {
    global comp2_res
    place_device $name $x $y sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l $length nx $count guard 1
    set comp2_res($name) [list $x $y $count $length]
}

proc comp2_segx {name k} {
    global comp2_res
    lassign $comp2_res($name) x y count length
    return [expr {$x + ($k - ($count - 1) / 2.0) * 1.17}]
}

# Find the head of one end (1 top, -1 bottom)
proc comp2_heady {name end} {
    global comp2_res
    lassign $comp2_res($name) x y count length
    return [expr {$y + $end * ($length / 2.0 + 0.9975)}]
}

proc comp2_ringx {name side} {
    global comp2_res
    lassign $comp2_res($name) x y count length
    return [expr {$x + $side * (($count - 1) / 2.0 * 1.17 + 0.345 + 0.48 + 0.085)}]
}

proc comp2_ringy {name side} {
    global comp2_res
    lassign $comp2_res($name) x y count length
    return [expr {$y + $side * ($length / 2.0 + 2.645)}]
}

# Short a dummy segment to the ring
proc comp2_resdummy {name k side} {
    foreach end {1 -1} {
        set yh [comp2_heady $name $end]
        paint_box li [comp2_segx $name $k] [expr {$yh - 0.3}] [comp2_ringx $name $side] [expr {$yh + 0.3}]
    }
}

# Chain each letter's segments in series
# Links alternate between the ends. A link to the next segment is a met1 bar, a longer one a met2
# bar. At the top the two letters' met2 bars overlap, so they sit at different heights.
proc comp2_reschain {name pattern first} {
    set chains [dict create]
    for {set i 0} {$i < [string length $pattern]} {incr i} {
        dict lappend chains [string index $pattern $i] [expr {$i + $first}]
    }
    dict for {letter segments} $chains {
        set end -1
        for {set i 0} {$i < [llength $segments] - 1} {incr i} {
            set a [lindex $segments $i]
            set b [lindex $segments [expr {$i + 1}]]
            set yh [comp2_heady $name $end]
            set xa [comp2_segx $name $a]
            set xb [comp2_segx $name $b]
            if {$b - $a == 1} {
                set yb [expr {$yh + $end * 0.75}]
                paint_box met1 [expr {$xa - 0.295}] [expr {$yb - 0.25}] [expr {$xb + 0.295}] [expr {$yb + 0.25}]
            } else {
                set level [expr {($end < 0 || $letter eq "A") ? -0.55 : 0.35}]
                set yb [expr {$yh + $end * $level}]
                paint_via1 $xa $yb
                paint_via1 $xb $yb
                paint_hwire met2 $yb $xa $xb 0.32
            }
            set end [expr {-$end}]
        }
    }
}

# Lead a top end upwards
proc comp2_reslead {name k ytop} {
    paint_vwire met1 [comp2_segx $name $k] [comp2_heady $name 1] $ytop 0.3
}

# Set the floorplan heights
set yResB 0.0
set yRailB 13.6
set yResA 28.0
set yTapLine 42.3
set yLead 42.9
set yRailA 43.6

# Place xr2p and xr2n
puts "comp2: resistor arrays"
comp2_resarray rload2 0 $yResB 34 19.875
comp2_reschain rload2 "ABBAABBAABBAABBABAABBAABBAABBAAB" 1
comp2_resdummy rload2 0 -1
comp2_resdummy rload2 33 1

# Place xr1p, xr1n, xra and xrb
comp2_resarray rload1 0 $yResA 10 21.5
comp2_reschain rload1 "ABBABAAB" 1
comp2_resdummy rload1 0 -1
comp2_resdummy rload1 9 1
comp2_resarray rbiasa -17.03 $yResA 16 20.69
comp2_reschain rbiasa "AAAAAAAAAAAAAAAA" 0
comp2_resarray rbiasb 18.2 $yResA 18 21.22
comp2_reschain rbiasb "AAAAAAAAAAAAAAAAAA" 0

# Tie the resistor rings to vss
paint_hwire met1 $yRailB -29.0 30.0 0.6
paint_hwire met1 $yRailA -29.0 30.0 0.6
foreach x {-14.0 -8.0 -3.0 3.0 8.0 14.0} {
    paint_mcon $x [comp2_ringy rload2 1]
    paint_vwire met1 $x [comp2_ringy rload2 1] $yRailB
}
foreach {array x} {rload1 -3.0 rload1 3.0 rbiasa -20.0 rbiasa -14.0 rbiasb 14.0 rbiasb 22.0} {
    paint_mcon $x [comp2_ringy $array -1]
    paint_vwire met1 $x [comp2_ringy $array -1] $yRailB
}

# Lead out the load resistor ends
paint_vwire met1 [comp2_segx rload2 1] [comp2_heady rload2 1] 12.9
paint_vwire met1 [comp2_segx rload2 32] [comp2_heady rload2 1] 12.9
paint_stack [comp2_segx rload2 1] 12.9 1 3
paint_stack [comp2_segx rload2 32] 12.9 1 3
comp2_reslead rload2 2 $yRailB
comp2_reslead rload2 31 $yRailB
comp2_reslead rload1 1 $yLead
comp2_reslead rload1 8 $yLead
paint_stack [comp2_segx rload1 1] $yLead 1 3
paint_stack [comp2_segx rload1 8] $yLead 1 3
comp2_reslead rload1 2 $yRailA
comp2_reslead rload1 7 $yRailA

# Lead out the divider ends
comp2_reslead rbiasa 0 $yLead
paint_stack [comp2_segx rbiasa 0] $yLead 1 3
comp2_reslead rbiasa 15 $yTapLine
comp2_reslead rbiasb 0 $yTapLine
paint_via1 [comp2_segx rbiasa 15] $yTapLine
paint_via1 [comp2_segx rbiasb 0] $yTapLine
paint_hwire met2 $yTapLine [comp2_segx rbiasa 15] [comp2_segx rbiasb 0]
comp2_reslead rbiasb 17 $yRailA

# Place the capacitors over the resistor bodies
puts "comp2: capacitors"
place_device xc2p -9.0 $yResB sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14
place_device xc2n 9.0 $yResB sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14
place_device xc1p -11.7 $yResA sky130::sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85
place_device xc1n 11.7 $yResA sky130::sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85
place_device xcd1 0 $yResA sky130::sky130_fd_pr__cap_mim_m3_1 w 7.5 l 7.5
foreach name {xc2p xc1p} {
    select cell $name
    sideways
    select clear
}

# Join d2p and d2n to the xc2 bottom plates
paint_vwire met3 -18.135 0 12.9
paint_vwire met3 18.135 0 12.9
paint_box met3 -18.285 -1.0 -16.9 1.0
paint_box met3 16.9 -1.0 18.285 1.0

# Join d1p and d1n to xc1p, xc1n and xcd1
paint_hwire met3 $yLead -11.7 -3.0 0.5
paint_hwire met3 $yLead 3.0 11.7 0.5
paint_vwire met3 -11.7 33.0 $yLead 0.5
paint_vwire met3 11.7 33.0 $yLead 0.5
paint_vwire met3 3.0 31.8 $yLead 0.5
paint_via3 -3.0 $yLead
paint_vwire met4 -3.0 31.0 $yLead 0.5

# Extend the tap line to its riser
paint_hwire met2 $yTapLine [comp2_segx rbiasb 0] 20.5
paint_via2 20.5 $yTapLine

# Draw the first preamplifier pair
# Each instance is one finger of half the device width, because the models give narrower fingers
# a wider offset spread (about 0.19 mV against 0.13 mV at fast).
puts "comp2: preamplifiers"
set y1 49.0
comp2_pair sky130_fd_pr__pfet_01v8_lvt 6 0.5 1 $y1 2.0 {dummy1l xin1p_a xin1n_a xin1n_b xin1p_b dummy1r} 1.5
comp2_ring n -6.3 [expr {$y1 - 3.9}] 6.3 [expr {$y1 + 3.9}]
paint_box nwell -6.8 [expr {$y1 - 4.3}] 6.8 [expr {$y1 + 4.3}]
foreach {name x} {dummy1l -6.3 dummy1r 6.3} {
    paint_hwire met1 [comp2_gatey $name 1] [comp2_sdx $name 1] $x 0.23
}

# Bring out the inputs and drains
paint_hwire met2 [comp2_gatey xin1p_a 1] -12.0 [comp2_sdx xin1p_a 0.5]
paint_hwire met2 [comp2_gatey xin1n_a -1] [comp2_sdx xin1n_b 0.5] 12.0
paint_hwire met2 [expr {$y1 + 1.5}] -4.095 [comp2_sdx xin1p_a 0]
paint_hwire met2 [expr {$y1 - 1.5}] [comp2_sdx xin1p_b 1] 4.095
# Run d1p past the inp bus, as d1n passes under the inn bus.
paint_vwire met3 -4.095 $yLead [expr {$y1 + 3.6}]
paint_vwire met3 4.095 $yLead [expr {$y1 - 1.5}]
paint_via2 -4.095 [expr {$y1 + 1.5}]
paint_via2 4.095 [expr {$y1 - 1.5}]
paint_via2 0 $y1

# Draw the devices on vdda
# Keep the tail fingers at least 7 um wide. Narrower fingers change the mirror ratio to the 2 um
# diode in the models and lift d1 by about 90 mV at fast.
set y2 [expr {$y1 + 11.1}]
set yBias [expr {$y2 + 4.6}]
comp2_mos xtail1 sky130_fd_pr__pfet_01v8_lvt 7 1 4 0 $y2
comp2_mos xtail2 sky130_fd_pr__pfet_01v8_lvt 8 1 1 4.6 $y2
comp2_mos xdiode sky130_fd_pr__pfet_01v8_lvt 2 1 1 -4.5 $y2
comp2_mos xlevel_p sky130_fd_pr__pfet_01v8_lvt 1 1 1 -7.0 $y2
comp2_ring n -8.6 [expr {$y2 - 5.1}] 6.2 [expr {$y2 + 5.1}]
paint_box nwell -9.1 [expr {$y2 - 5.5}] 6.7 [expr {$y2 + 5.5}]
foreach {name strips} {xtail1 {0 2 4} xtail2 0 xdiode 0 xlevel_p 0} {
    foreach k $strips {
        comp2_tap $name $k [expr {$y2 + 0.35}]
    }
    set yg [comp2_gate $name 1]
    lassign $comp2_dev($name) x
    paint_vwire met1 $x $yg $yBias 0.32
    paint_via1 $x $yBias
}
paint_hwire met2 [expr {$y2 + 0.35}] -8.6 6.2
paint_via1 -8.6 [expr {$y2 + 0.35}]
paint_via1 6.2 [expr {$y2 + 0.35}]
paint_hwire met2 $yBias -25.805 [comp2_sdx xtail2 0.5]
paint_vwire met3 -25.805 $yLead $yBias
paint_via2 -25.805 $yBias

# Tie the diode drain to its gate
paint_box met1 [comp2_sdx xdiode 0] [expr {[comp2_gatey xdiode 1] - 0.115}] [expr {[comp2_sdx xdiode 1] + 0.115}] [expr {[comp2_gatey xdiode 1] + 0.115}]
paint_vwire met1 [comp2_sdx xdiode 1] $y2 [comp2_gatey xdiode 1] 0.23

# Route the tail drains
foreach k {1 3} {
    comp2_tap xtail1 $k [expr {$y2 - 0.5}]
}
paint_hwire met2 [expr {$y2 - 0.5}] [comp2_sdx xtail1 1] [comp2_sdx xtail1 3]
paint_via2 0 [expr {$y2 - 0.5}]
paint_vwire met3 0 $y1 [expr {$y2 - 0.5}]
comp2_tap xtail2 1 [expr {$y2 - 0.5}]
paint_via2 [comp2_sdx xtail2 1] [expr {$y2 - 0.5}]
comp2_tap xlevel_p 1 [expr {$y2 - 0.25}]
paint_via2 [comp2_sdx xlevel_p 1] [expr {$y2 - 0.25}]

# Draw the second preamplifier pair
set y3 [expr {$y2 + 10.1}]
comp2_pair sky130_fd_pr__pfet_01v8_lvt 4 1 1 $y3 2.6 {dummy3l xin2p_a xin2n_a xin2n_b xin2p_b dummy3r} 1.0
comp2_ring n -8.0 [expr {$y3 - 2.9}] 8.0 [expr {$y3 + 2.9}]
paint_box nwell -8.5 [expr {$y3 - 3.3}] 8.5 [expr {$y3 + 3.3}]
foreach {name x} {dummy3l -8.0 dummy3r 8.0} {
    paint_hwire met1 [comp2_gatey $name 1] [comp2_sdx $name 1] $x 0.23
}

# Bring out the gates, drains and source
paint_hwire met2 [comp2_gatey xin2p_a 1] -13.0 [comp2_sdx xin2p_a 0.5]
paint_hwire met2 [comp2_gatey xin2n_a -1] [comp2_sdx xin2n_b 0.5] 13.0
paint_via2 -13.0 [comp2_gatey xin2p_a 1]
paint_via3 -13.0 [comp2_gatey xin2p_a 1]
paint_via2 13.0 [comp2_gatey xin2n_a -1]
paint_via3 13.0 [comp2_gatey xin2n_a -1]
paint_hwire met2 [expr {$y3 + 1.0}] -18.135 [comp2_sdx xin2p_a 1]
paint_hwire met2 [expr {$y3 - 1.0}] [comp2_sdx xin2p_b 1] 18.135
paint_vwire met3 -18.135 12.9 [expr {$y3 + 1.0}]
paint_vwire met3 18.135 12.9 [expr {$y3 - 1.0}]
paint_via2 -18.135 [expr {$y3 + 1.0}]
paint_via2 18.135 [expr {$y3 - 1.0}]
paint_hwire met2 $y3 [comp2_sdx xin2p_b 1] [comp2_sdx xtail2 1]
paint_vwire met3 [comp2_sdx xtail2 1] [expr {$y2 - 0.5}] $y3
paint_via2 [comp2_sdx xtail2 1] $y3

# Draw the latch input pair
puts "comp2: latch input pair"
set y4 [expr {$y3 + 7.0}]
comp2_pair sky130_fd_pr__nfet_01v8_lvt 4 1 1 $y4 2.6 {dummy4l xlinp_a xlinn_a xlinn_b xlinp_b dummy4r} 1.0
comp2_ring p -8.0 [expr {$y4 - 2.9}] 8.0 [expr {$y4 + 2.9}]
foreach {name x} {dummy4l -8.0 dummy4r 8.0} {
    paint_hwire met1 [comp2_gatey $name 1] [comp2_sdx $name 1] $x 0.23
}

# Bring the gates out to the g3 risers
paint_hwire met2 [comp2_gatey xlinp_a 1] -5.2 [comp2_sdx xlinp_a 0.5]
paint_hwire met2 [comp2_gatey xlinn_a -1] -3.9 5.2
paint_via2 -5.2 [comp2_gatey xlinp_a 1]
paint_via3 -5.2 [comp2_gatey xlinp_a 1]
paint_via2 5.2 [comp2_gatey xlinn_a -1]
paint_via3 5.2 [comp2_gatey xlinn_a -1]

# Set the latch and logic rows
# NMOS sit on the vss rail and PMOS hang from the vdd rail, gate contacts facing the channel between.
# The channel carries met2 tracks, crossed by met1 gate stubs and met3 risers. The q and x tracks
# are placed symmetrically about ckd, so the clock couples equally into both sides of the latch.
set yVss [expr {$y4 + 2.9}]
set yNmos [expr {$yVss + 0.9}]
set yPmos [expr {$yNmos + 12.1}]
set yVdd [expr {$yPmos + 1.0}]
set y [expr {$yNmos + 2.0}]
foreach net {enb level oocd xp qp ckd qn xn out outb tap} {
    set track($net) $y
    set y [expr {$y + 0.8}]
}

# Place row transistors
proc comp2_nmos {name model w l nf x} {
    global yNmos
    comp2_mos1 $name $model $w $l $nf $x [expr {$yNmos + $w / 2.0}] botc 0
}

proc comp2_pmos {name model w l nf x} {
    global yPmos
    comp2_mos1 $name $model $w $l $nf $x [expr {$yPmos - $w / 2.0}] topc 0
}

# Run strip k to its rail
proc comp2_rail {name k} {
    global comp2_dev yVss yVdd
    lassign $comp2_dev($name) x y w l nf model
    set yrail [expr {[string match *nfet* $model] ? $yVss : $yVdd}]
    paint_vwire met1 [comp2_sdx $name $k] $y $yrail 0.23
}

# Raise strip k to a track
proc comp2_riser {name k ytrack} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf model
    set xs [comp2_sdx $name $k]
    paint_stack $xs $y 1 3
    paint_vwire met3 $xs $y $ytrack
    paint_via2 $xs $ytrack
}

# Run a gate to a track
proc comp2_gatestub {name ytrack} {
    global comp2_dev
    lassign $comp2_dev($name) x y w l nf model
    set side [expr {[string match *nfet* $model] ? 1 : -1}]
    set yg [comp2_gate $name $side]
    paint_vwire met1 $x $yg $ytrack 0.23
    paint_via1 $x $ytrack
}

# Draw the rails and well
comp2_ring p -27.0 $yVss 30.5 $yVss
comp2_ring n -27.0 $yVdd 30.5 $yVdd
paint_box nwell -27.5 [expr {$yPmos - 3.1}] 31.0 [expr {$yVdd + 0.6}]

# Draw the latch
puts "comp2: latch"
comp2_nmos xltail sky130_fd_pr__nfet_01v8 1 0.15 1 0.22
comp2_rail xltail 1
paint_stack 0 [expr {$yNmos + 0.5}] 1 3
paint_vwire met3 0 [expr {$y4}] [expr {$yNmos + 0.5}]
paint_via2 0 $y4
comp2_gatestub xltail $track(ckd)
foreach {side suffix own other} {-1 p p n 1 n n p} {
    # Cross-coupled pair
    comp2_nmos xcross$suffix sky130_fd_pr__nfet_01v8 1 0.5 1 [expr {$side * 2.0}]
    comp2_pmos xlatch$suffix sky130_fd_pr__pfet_01v8 1 0.5 1 [expr {$side * 2.0}]
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    set xouter [comp2_sdx xcross$suffix $outer]
    set xinner [comp2_sdx xcross$suffix $inner]
    paint_stack $xouter [expr {$yNmos + 0.25}] 1 3
    paint_stack $xinner [expr {$yNmos + 0.75}] 1 3
    # Start both x risers below the g3n bus, so each crosses the same buses as its partner.
    set ybus [expr {$y4 - $side * 1.0}]
    paint_via2 [expr {$side * 1.95}] $ybus
    paint_hwire met3 $ybus [expr {$side * 1.95}] $xouter 0.4
    paint_vwire met3 $xouter [expr {$y4 - 2.5}] $track(x$own)
    paint_via2 $xouter $track(x$own)
    comp2_rail xlatch$suffix $outer
    paint_stack $xinner [expr {$yPmos - 0.5}] 1 3
    paint_vwire met3 $xinner [expr {$yNmos + 0.75}] [expr {$yPmos - 0.5}]
    paint_via2 $xinner $track(q$own)
    set ygn [comp2_gate xcross$suffix 1]
    set ygp [comp2_gate xlatch$suffix -1]
    paint_vwire met1 [expr {$side * 2.0}] $ygn $ygp 0.23
    paint_via1 [expr {$side * 2.0}] $track(q$other)

    # Reset switches
    comp2_pmos xrstq$suffix sky130_fd_pr__pfet_01v8 0.42 0.15 1 [expr {$side * 3.6}]
    comp2_rail xrstq$suffix $outer
    comp2_riser xrstq$suffix $inner $track(q$own)
    comp2_gatestub xrstq$suffix $track(ckd)
    comp2_pmos xrstx$suffix sky130_fd_pr__pfet_01v8 0.42 0.15 1 [expr {$side * 5.0}]
    comp2_rail xrstx$suffix $outer
    comp2_riser xrstx$suffix $inner $track(x$own)
    comp2_gatestub xrstx$suffix $track(ckd)
}

# Join the x tracks and the ckd segment
paint_hwire met2 $track(xp) [comp2_sdx xrstxp 1] [comp2_sdx xcrossp 0]
paint_hwire met2 $track(xn) [comp2_sdx xcrossn 1] [comp2_sdx xrstxn 0]
paint_hwire met2 $track(ckd) -5.6 5.6

# Draw the offset storage switches
# The drains sit under the g2 and g3 risers. Source and drain are too close for two via stacks,
# so the source leaves on met1 below the device and climbs beside it.
foreach {side suffix} {-1 p 1 n} {
    foreach {stage model xdrain net} {1 sky130_fd_pr__nfet_01v8 13.0 tap 2 sky130_fd_pr__nfet_01v8_lvt 5.2 level} {
        set ytrack $track($net)
        set name xs$stage$suffix
        comp2_nmos $name $model 0.42 0.15 1 [expr {$side * ($xdrain - 0.22)}]
        set drain [expr {$side < 0 ? 0 : 1}]
        set source [expr {1 - $drain}]
        set xd [comp2_sdx $name $drain]
        set xs [comp2_sdx $name $source]
        set yc [expr {$yNmos + 0.21}]
        paint_stack $xd $yc 1 3
        paint_via3 $xd $yc
        set ylow [expr {$yVss + 0.55}]
        paint_vwire met1 $xs $yc $ylow 0.23
        set xup [expr {$xs - $side * 0.76}]
        paint_hwire met1 $ylow $xs $xup 0.23
        paint_vwire met1 $xup $ylow $ytrack 0.23
        paint_via1 $xup $ytrack
        comp2_gatestub $name $track(oocd)
    }
}

# Run g2 and g3 from the capacitors to the switch drains
paint_vwire met4 -13.0 $yResA [expr {$yNmos + 0.21}]
paint_vwire met4 13.0 $yResA [expr {$yNmos + 0.21}]
paint_vwire met4 -5.2 $yResB [expr {$yNmos + 0.21}]
paint_vwire met4 5.2 $yResB [expr {$yNmos + 0.21}]

# Draw the switch tracks
paint_hwire met2 $track(tap) -12.24 20.5
paint_hwire met2 $track(level) -7.5 4.44
paint_hwire met2 $track(oocd) -12.78 25.82

# Draw the level diode
comp2_nmos xlevel_n sky130_fd_pr__nfet_01v8_lvt 1 1 1 -7.5
comp2_rail xlevel_n 0
set yg [comp2_gate xlevel_n 1]
paint_box met1 [comp2_sdx xlevel_n 0.5] [expr {$yg - 0.115}] [expr {[comp2_sdx xlevel_n 1] + 0.115}] [expr {$yg + 0.115}]
paint_vwire met1 [comp2_sdx xlevel_n 1] [expr {$yNmos + 0.5}] $yg 0.23
paint_vwire met1 -7.5 $yg $track(level) 0.23
paint_via1 -7.5 $track(level)
paint_vwire met3 [comp2_sdx xlevel_p 1] [expr {$y2 - 0.25}] $track(level)
paint_via2 [comp2_sdx xlevel_p 1] $track(level)

# Raise the tap
paint_vwire met3 20.5 $yTapLine $track(tap)
paint_via2 20.5 $track(tap)

# Draw the output latch
puts "comp2: output latch and control logic"
foreach {side gate own} {-1 o p 1 b n} {
    set xa [expr {$side * 15.0}]
    set xb [expr {$side * 16.4}]
    comp2_nmos xnand${gate}_na sky130_fd_pr__nfet_01v8 0.84 0.15 1 $xa
    comp2_nmos xnand${gate}_nb sky130_fd_pr__nfet_01v8 0.84 0.15 1 $xb
    comp2_pmos xnand${gate}_pa sky130_fd_pr__pfet_01v8 0.42 0.35 1 $xa
    comp2_pmos xnand${gate}_pb sky130_fd_pr__pfet_01v8 0.42 0.35 1 $xb
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    comp2_rail xnand${gate}_na $inner
    comp2_rail xnand${gate}_pa $inner
    comp2_rail xnand${gate}_pb $inner
    set ymid [expr {$yNmos + 0.42}]
    paint_hwire met1 $ymid [comp2_sdx xnand${gate}_na $outer] [comp2_sdx xnand${gate}_nb $inner] 0.23
    set own_out [expr {$gate eq "o" ? "out" : "outb"}]
    set other_out [expr {$gate eq "o" ? "outb" : "out"}]
    comp2_riser xnand${gate}_nb $outer $track($own_out)
    comp2_riser xnand${gate}_pa $outer $track($own_out)
    comp2_riser xnand${gate}_pb $outer $track($own_out)
    foreach {nmos pmos net} [list xnand${gate}_na xnand${gate}_pa q$own xnand${gate}_nb xnand${gate}_pb $other_out] {
        set ygn [comp2_gate $nmos 1]
        set ygp [comp2_gate $pmos -1]
        lassign $comp2_dev($nmos) xg
        paint_vwire met1 $xg $ygn $ygp 0.23
        paint_via1 $xg $track($net)
    }
}

# Draw the q and output tracks
paint_hwire met2 $track(qp) -15.0 2.0
paint_hwire met2 $track(qn) -2.0 15.0
paint_hwire met2 $track(out) -18.5 16.4
paint_hwire met2 $track(outb) -16.4 16.4

# Draw the control inverters
foreach {name x} {enb 22.0 oocb 23.8 oocd 25.6 ckb 27.4 ckd 29.2} {
    comp2_nmos x${name}_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x
    comp2_pmos x${name}_p sky130_fd_pr__pfet_01v8 0.84 0.35 1 $x
    comp2_rail x${name}_n 0
    comp2_rail x${name}_p 0
    set yn [expr {$yNmos + 0.21}]
    set yp [expr {$yPmos - 0.42}]
    set xn [comp2_sdx x${name}_n 1]
    set xp [comp2_sdx x${name}_p 1]
    paint_stack $xn $yn 1 3
    paint_stack $xp $yp 1 3
    paint_vwire met3 $xn $yn $track(xp)
    paint_hwire met3 $track(xp) $xn $xp
    paint_vwire met3 $xp $track(xp) $yp
    set ygn [comp2_gate x${name}_n 1]
    set ygp [comp2_gate x${name}_p -1]
    paint_vwire met1 $x $ygn $ygp 0.23
    set gateout($name) [list $xn $xp]
}

# Join the inverter outputs
foreach {name net} {enb enb oocd oocd} {
    paint_via2 [lindex $gateout($name) 0] $track($net)
}

# Feed ckd in at the level track height, so the ckd segment between qp and qn stays symmetric
set xckd [lindex $gateout(ckd) 0]
paint_via2 $xckd $track(level)
paint_hwire met2 $track(level) 5.6 $xckd
paint_via2 5.6 $track(level)
paint_vwire met3 5.6 $track(level) $track(ckd)
paint_via2 5.6 $track(ckd)

# Chain oocb and ckb to the second inverters
foreach {from to} {oocb oocd ckb ckd} {
    set xfrom [lindex $gateout($from) 1]
    lassign $comp2_dev(x${to}_n) xto
    paint_via2 $xfrom $track(qp)
    paint_hwire met2 $track(qp) $xfrom $xto
    paint_via1 $xto $track(qp)
}

# Draw the rail switch
comp2_pmos xrail sky130_fd_pr__pfet_01v8 2 0.35 4 -24.0
foreach k {0 2 4} {
    comp2_rail xrail $k
}
foreach k {1 3} {
    comp2_tap xrail $k [expr {$yPmos - 1.0}]
}

# Feed vdda down to the tail row
paint_hwire met2 [expr {$yPmos - 1.0}] [comp2_sdx xrail 1] -22.0
paint_via2 -22.0 [expr {$yPmos - 1.0}]
paint_vwire met3 -22.0 [expr {$y2 + 0.35}] [expr {$yPmos - 1.0}]
paint_via2 -22.0 [expr {$y2 + 0.35}]
paint_hwire met2 [expr {$y2 + 0.35}] -22.0 -8.6

# Drive the rail switch gate
comp2_gatestub xrail $track(enb)
paint_hwire met2 $track(enb) -24.0 [lindex $gateout(enb) 0]

# Join the supplies
paint_vwire met1 -28.5 $yRailB $yVss 0.6
paint_vwire met1 30.0 $yRailB $yVss 0.6
paint_hwire met1 $yVss -28.5 30.5 0.3
foreach y [list $y1 $y3] x {-6.3 -8.0} {
    paint_via1 $x $y
    paint_hwire met2 $y $x -20.0
    paint_via2 -20.0 $y
}
paint_vwire met3 -20.0 $y1 $yVdd
paint_stack -20.0 $yVdd 1 3

# Label the ports
puts "comp2: labels"
set index 1
foreach {net layer x y} [list \
    inp met2 -12.0 [comp2_gatey xin1p_a 1] \
    inn met2 12.0 [comp2_gatey xin1n_a -1] \
    clk met1 27.4 [expr {$yNmos + 3.8}] \
    ooc met1 23.8 [expr {$yNmos + 3.8}] \
    en met1 22.0 [expr {$yNmos + 3.8}] \
    out met2 -18.5 $track(out) \
    vdd met1 0.0 $yVdd \
    vss met1 0.0 $yVss] {
    paint_label $net $layer $x $y $index
    incr index
}

# Label the inner nets
foreach {net layer x y} [list \
    enb met2 -10.0 $track(enb) \
    oocb met2 24.8 $track(qp) \
    oocd met2 0.0 $track(oocd) \
    ckb met2 28.3 $track(qp) \
    ckd met2 1.0 $track(ckd) \
    vdda met2 -16.0 [expr {$y2 + 0.35}] \
    pbias met2 -15.0 $yBias \
    tap met2 10.0 $track(tap) \
    level met2 -6.5 $track(level) \
    source1 met2 -2.5 $y1 \
    d1p met2 0.0 [expr {$y1 + 1.5}] \
    d1n met2 0.0 [expr {$y1 - 1.5}] \
    g2p met2 0.0 [comp2_gatey xin2p_a 1] \
    g2n met2 0.0 [comp2_gatey xin2n_a -1] \
    source2 met2 -2.5 $y3 \
    d2p met2 0.0 [expr {$y3 + 1.0}] \
    d2n met2 0.0 [expr {$y3 - 1.0}] \
    g3p met2 0.0 [comp2_gatey xlinp_a 1] \
    g3n met2 0.0 [comp2_gatey xlinn_a -1] \
    ltail met2 -4.0 $y4 \
    xp met2 -3.5 $track(xp) \
    xn met2 3.5 $track(xn) \
    qp met2 -8.0 $track(qp) \
    qn met2 8.0 $track(qn) \
    outb met2 0.0 $track(outb) \
    nando_mid met1 -15.7 [expr {$yNmos + 0.42}] \
    nandb_mid met1 15.7 [expr {$yNmos + 0.42}]] {
    paint_label $net $layer $x $y
}

# Write the GDS and LEF
puts "comp2: writing comp2.gds and comp2.lef"
write_views comp2
quit -noprompt
