# Bootstrapped switch layout

source ../../layout/primitives.tcl

# Delete the previous views first, so that a script error leaves none behind for make to accept
file delete -force bootsw.gds bootsw.lef

drc off
units microns
cellname rename (UNNAMED) bootsw
load bootsw

# Devices in one row, left to right: name, generator, w, l, left diffusion, gate, right diffusion, bulk.
# The trk inverter, its load and the discharge come first, then the kick, the gp and pass devices on top,
# the top-plate charger, and the main switch beside the boost capacitor. Each p-device has its own
# n-well and guard ring, so the wells on vdd, top and gp stay apart.
set devices {
    xinv_p   pfet_01v8     0.84 0.15 vdd  trk  trkb vdd
    xinv_n   nfet_01v8     0.42 0.15 vss  trk  trkb vss
    xtrkb_c  nfet_01v8     4    1.25 vss  trkb vss  vss
    xdis_n   nfet_01v8     1.26 0.15 vss  trkb dis  vss
    xdis_c1  nfet_01v8_lvt 4    0.15 dis  vdd  vg   vss
    xdis_c2  nfet_01v8_lvt 4    0.15 dis  vdd  vg   vss
    xdis_c3  nfet_01v8_lvt 4    0.15 dis  vdd  vg   vss
    xbot_n   nfet_01v8     0.84 0.15 vss  trkb bot  vss
    xgp_kick pfet_01v8_lvt 0.84 0.35 bot  trkb gp   gp
    xgp_on   nfet_01v8_lvt 0.42 0.15 bot  vg   gp   vss
    xgp_hold pfet_01v8     0.42 1    top  vg   gp   top
    xpass_p  pfet_01v8_lvt 0.42 0.5  top  gp   vg   top
    xtop_p   pfet_01v8     0.84 0.15 top  vg   vdd  top
    xin_n    nfet_01v8     0.84 0.15 bot  vg   vin  vss
    xsw      nfet_01v8     1.2  0.15 bus  vg   vin  vss
}

# Horizontal metal3 tracks above the row, one a net
set nets {trk trkb vdd dis gp vg vin bus top bot}
set track_base 4.1
set track_pitch 0.8
foreach net $nets {
    set track($net) [expr {$track_base + $track_pitch * [lsearch $nets $net]}]
}
set rail_y -3.4

# Offsets of the generator's guard ring and gate pad from the diffusion's edge (guard 1, both gate contacts)
proc ring_offset {type} {
    return [expr {[string match pfet* $type] ? 0.83 : 0.785}]
}
proc gate_offset {type} {
    return [expr {[string match pfet* $type] ? 0.32 : 0.275}]
}

# Record a pin of a net for its track
proc add_pin {net x y} {
    global pins
    lappend pins($net) [list $x $y]
}

# Place the row
set x 0.0
set previous 0.0
foreach {name type w l left gate right bulk} $devices {
    set half [expr {$l / 2.0}]
    set x [expr {$x + $previous + $half + 1.25 + 0.8}]
    set previous [expr {$half + 1.25}]
    place_device $name $x 0 sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 1
    set strip [expr {$half + 0.145}]
    set pin [expr {$half + 1.25}]

    # Bring both diffusions out sideways on metal1
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * $strip}]
        set xp [expr {$x + $side * $pin}]
        paint_wire m1 0.23 $xs 0 $xp 0
        if {$net eq "vss"} {
            paint_wire m1 0.23 $xp 0 $xp $rail_y
        } else {
            paint_via1 $xp 0
            add_pin $net $xp 0
        }
    }

    # Take the gate up from its upper pad, past the ring
    set ring [expr {$w / 2.0 + [ring_offset $type]}]
    set gate_y [expr {$w / 2.0 + [gate_offset $type]}]
    set via_y [expr {$ring + 0.435}]
    paint_wire m1 0.23 $x $gate_y $x $via_y

    # Grow the unused lower gate pad to metal1's minimum area
    set pad_y [expr {-$gate_y}]
    paint_box m1 [expr {$x - 0.145}] [expr {$pad_y - 0.185}] [expr {$x + 0.145}] [expr {$pad_y + 0.115}]
    paint_via1 $x $via_y
    add_pin $gate $x $via_y

    # Tie the guard ring to the bulk: n-devices down to the vss rail, p-devices up to their track
    if {[string match nfet* $type]} {
        paint_mcon $x [expr {-$ring}]
        paint_wire m1 0.23 $x [expr {-$ring}] $x $rail_y
    } else {
        paint_mcon [expr {$x + 0.6}] $ring
        paint_via1 [expr {$x + 0.6}] $ring
        add_pin $bulk [expr {$x + 0.6}] $ring
    }
}
set row_end [expr {$x + $previous}]

# Boost capacitor to the right of the main switch, bottom plate (metal3) on the bot track
# Only the bot track may come near the plates, because unrelated metal3 must stay 1.34 um from capm.
set cap_size 20
set cap_half [expr {$cap_size / 2.0}]
set cap_x [expr {$row_end + 2.0 + $cap_half + 0.93}]
set cap_y [expr {0.5 + $cap_half}]
place_device xcboot $cap_x $cap_y sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size
set plate_left [expr {$cap_x - $cap_half - 0.93}]

# Run each net's pins up on metal2 to its track, and the tracks along on metal3
foreach net $nets {
    set y $track($net)
    set xs {}
    foreach point $pins($net) {
        lassign $point px py
        paint_wire m2 0.2 $px $py $px $y
        paint_via2 $px $y
        lappend xs $px
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net eq "bot"} {
        set x2 [expr {$plate_left + 0.5}]
    } elseif {$net eq "top"} {
        set x2 [expr {$plate_left - 1.5}]
    }
    paint_wire m3 0.3 [expr {$x1 - 0.6}] $y $x2 $y
}

# Join the top track to the capacitor's metal4 plate
paint_via3 [expr {$plate_left - 1.5}] $track(top)
paint_wire m4 0.5 [expr {$plate_left - 1.5}] $track(top) [expr {$cap_x - $cap_half - 0.2}] $track(top)

# Join the guard rings of the n-devices on one metal1 rail
paint_wire m1 0.4 -0.2 $rail_y [expr {$row_end + 0.2}] $rail_y

# Label the ports and the inner nets
set index 1
foreach net {vin bus vg trk vdd} {
    set first [lindex [lsort -real -index 0 $pins($net)] 0 0]
    paint_label $net m3 [expr {$first - 0.45}] $track($net) $index
    incr index
}
paint_label vss m1 0.0 $rail_y $index
foreach net {top bot gp trkb dis} {
    set first [lindex [lsort -real -index 0 $pins($net)] 0 0]
    paint_label $net m3 [expr {$first - 0.45}] $track($net)
}

write_views bootsw
quit -noprompt
