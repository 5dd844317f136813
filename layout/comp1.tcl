# Comp1 layout

source [file join [file dirname [info script]] primitives.tcl]

# Delete the previous GDS first, so that a script error leaves none behind for make to accept
file delete -force comp1.gds

drc off
units microns
cellname rename (UNNAMED) comp1
load comp1

# Place a transistor by the centre of its diffusion, with gate contacts at top, bottom or both.
# The margins are those of the kit's generator around the diffusion (guard 0), read from its output.
proc comp1_fet {name device w l nf cx cy side} {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    if {[string match pfet* $device]} {
        set well 0.18
        set below 0.31
        set above 0.5
    } else {
        set well 0.0
        set below 0.13
        set above 0.44
    }
    set llx [expr {$cx - $half - $well}]
    if {$side eq "both"} {
        set lly [expr {$cy - $w / 2.0 - $above}]
        set contacts {topc 1 botc 1}
    } elseif {$side eq "top"} {
        set lly [expr {$cy - $w / 2.0 - $below}]
        set contacts {topc 1 botc 0}
    } else {
        set lly [expr {$cy - $w / 2.0 - $above}]
        set contacts {topc 0 botc 1}
    }
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0 {*}$contacts
}

# Return the x of source or drain strip k, and the y of a gate pad
proc comp1_strip {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc comp1_gate_y {device w cy side} {
    set offset [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    if {$side eq "top"} {
        return [expr {$cy + $w / 2.0 + $offset}]
    }
    return [expr {$cy - $w / 2.0 - $offset}]
}

# Draw a tap ring on its centre line.
# Only the left and right sides carry metal1, so that metal1 wires can cross the top and bottom.
proc comp1_ring {x1 y1 x2 y2 tap contact} {
    foreach y [list $y1 $y2] {
        paint_box $tap [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        paint_box li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        paint_box $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        paint_box $tap [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        paint_box li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        paint_box $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        paint_box mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        paint_box m1 [expr {$x - 0.115}] [expr {$y1 + 0.2}] [expr {$x + 0.115}] [expr {$y2 - 0.2}]
    }
}


# Row heights (diffusion centres)
set y_pair 0.5
set y_cross -2.8
set y_latch -6.8
set y_logic_p -9.8
set y_logic_n -13.1
set y_ckt_jog -8.6

# Rail and lane positions, mirrored about x = 0
set x_vdd 5.5
set x_vss 6.0
set x_lane_node 7.45
set x_lane_latch 6.6

puts "comp1: drawing rings and devices"

# Draw the wells and guard rings
paint_box nwell -5.8 -4.65 5.8 2.85
comp1_ring -$x_vdd -1.55 $x_vdd 2.55 nsd nsc
comp1_ring -$x_vdd -4.35 $x_vdd -1.55 nsd nsc
comp1_ring -$x_vss -8.25 $x_vss -5.8 psd psc
paint_box nwell -5.8 -11.4 5.8 -8.65
comp1_ring -$x_vdd -11.1 $x_vdd -8.95 nsd nsc
comp1_ring -$x_vss -13.9 $x_vss -11.9 psd psc

# Join the ring sides into supply rails
foreach side {-1 1} {
    paint_wire m1 0.23 [expr {$side * $x_vdd}] -10.9 [expr {$side * $x_vdd}] 3.11
    paint_wire m1 0.23 [expr {$side * $x_vss}] -13.5 [expr {$side * $x_vss}] 3.5
}

# Place the input pair, ABBA between dummies.
# The A fingers (xinp) take their gates below the row and the B fingers (xinn) above it,
# so that the two input buses are mirror images about the row.
set pair_x {-2.805 inp -0.935 inn 0.935 inn 2.805 inp}
foreach {cx gate} $pair_x {
    set name [expr {$gate eq "inp" ? "xinp" : "xinn"}]_[expr {$cx < 0 ? "l" : "r"}]
    comp1_fet $name pfet_01v8_lvt 2.0 0.35 2 $cx $y_pair [expr {$gate eq "inp" ? "bottom" : "top"}]
}
comp1_fet xpair_dummy_l pfet_01v8_lvt 2.0 0.35 1 -4.355 $y_pair both
comp1_fet xpair_dummy_r pfet_01v8_lvt 2.0 0.35 1 4.355 $y_pair both

# Connect the pair gates to the input buses
set y_inp [expr {$y_pair - 2.0}]
set y_inn [expr {$y_pair + 2.0}]
set y_pad_inp [comp1_gate_y pfet 2.0 $y_pair bottom]
set y_pad_inn [comp1_gate_y pfet 2.0 $y_pair top]
foreach {cx gate} $pair_x {
    set y_pad [expr {$gate eq "inp" ? $y_pad_inp : $y_pad_inn}]
    paint_box m1 [expr {$cx - 0.475}] [expr {$y_pad - 0.115}] [expr {$cx + 0.475}] [expr {$y_pad + 0.115}]
    set y_bus [expr {$gate eq "inp" ? $y_inp : $y_inn}]
    paint_wire m1 0.26 $cx $y_pad $cx $y_bus
    paint_via1 $cx $y_bus v
}
paint_wire m2 0.2 -6.3 $y_inp 2.805 $y_inp
paint_wire m2 0.2 -2.805 $y_inn 6.3 $y_inn

# Shield both input buses on their outer sides with vdd.
# Without the shields the inp bus coupled 0.04 fF more to xp than inn to xn did, which skewed the decision time.
foreach y [list [expr {$y_inp - 0.45}] [expr {$y_inn + 0.45}]] {
    paint_wire m2 0.2 -6.4 $y 6.4 $y
    paint_via1 -$x_vdd $y v
    paint_via1 $x_vdd $y v
}

# Collect the pair drains and the tail on tracks over the row, tail in the middle
set y_tail $y_pair
set y_xp [expr {$y_pair - 0.55}]
set y_xn [expr {$y_pair + 0.55}]
foreach {cx gate} $pair_x {
    paint_via1 [comp1_strip $cx 0.35 2 0] $y_tail v
    paint_via1 [comp1_strip $cx 0.35 2 2] $y_tail v
    paint_via1 $cx [expr {$gate eq "inp" ? $y_xp : $y_xn}] v
}
paint_wire m2 0.2 -3.445 $y_tail 3.445 $y_tail
paint_wire m2 0.2 -$x_lane_node $y_xp 2.805 $y_xp
paint_wire m2 0.2 -2.805 $y_xn $x_lane_node $y_xn
foreach y [list [expr {$y_pair - 0.885}] [expr {$y_pair + 0.885}]] {
    paint_pad m1 0.0 $y 0.41 0.115
}

# Tie the pair dummies to vdd at both ends
foreach side {-1 1} {
    set cx [expr {$side * 4.355}]
    set inner [expr {$cx - $side * 0.32}]
    foreach y [list $y_pad_inp $y_pad_inn] {
        paint_box m1 [expr {min($side * $x_vdd, $cx)}] [expr {$y - 0.115}] [expr {max($side * $x_vdd, $cx)}] [expr {$y + 0.115}]
    }
    foreach y [list [expr {$y_pair - 0.885}] [expr {$y_pair + 0.885}]] {
        paint_box m1 [expr {min($side * $x_vdd, $inner)}] [expr {$y - 0.115}] [expr {max($side * $x_vdd, $inner)}] [expr {$y + 0.115}]
    }
}

# Place the tail and the regeneration PMOS, mirrored between dummies
comp1_fet xcrossp pfet_01v8_lvt 1.5 0.5 1 -1.625 $y_cross bottom
comp1_fet xcrossn pfet_01v8_lvt 1.5 0.5 1 1.625 $y_cross bottom
comp1_fet xcross_dummy_l pfet_01v8_lvt 1.5 0.5 1 -3.005 $y_cross bottom
comp1_fet xcross_dummy_r pfet_01v8_lvt 1.5 0.5 1 3.005 $y_cross bottom
comp1_fet xtail pfet_01v8_lvt 0.42 0.35 1 -0.32 $y_cross bottom

# Run the tail drain up to the pair and the tail source to the ring
paint_wire m1 0.23 0.0 $y_cross 0.0 [expr {$y_pair - 0.9}]
paint_wire li 0.17 -0.64 $y_cross -0.64 -1.55

# Copy the tail source strip to the other side of the tail drain, so that latchp and latchn see the same shield.
# Without it the decision times for +1 mV and -1 mV differed by 0.17 ns at slow.
paint_wire li 0.17 0.64 [expr {$y_cross - 0.21}] 0.64 -1.55

# Take the regeneration sources and drains to the side lanes
set y_cross_node [expr {$y_cross + 0.4}]
set y_cross_latch [expr {$y_cross - 0.5}]
foreach side {-1 1} {
    set outer [expr {$side * 2.02}]
    set inner [expr {$side * 1.23}]
    paint_via1 $outer $y_cross_node v
    paint_via1 $inner $y_cross_latch v
    paint_wire m2 0.2 $outer $y_cross_node [expr {$side * $x_lane_node}] $y_cross_node
    paint_wire m2 0.2 $inner $y_cross_latch [expr {$side * $x_lane_latch}] $y_cross_latch
}

# Tie the regeneration dummies to vdd
set y_cross_pad [comp1_gate_y pfet 1.5 $y_cross bottom]
foreach side {-1 1} {
    set cx [expr {$side * 3.005}]
    set inner [expr {$cx - $side * 0.395}]
    paint_box m1 [expr {min($side * $x_vdd, $inner)}] [expr {$y_cross + 0.5}] [expr {max($side * $x_vdd, $inner)}] [expr {$y_cross + 0.73}]
    paint_box m1 [expr {min($side * $x_vdd, $cx)}] [expr {$y_cross_pad - 0.115}] [expr {max($side * $x_vdd, $cx)}] [expr {$y_cross_pad + 0.115}]
}

# Cross-couple the regeneration gates on tracks between the PMOS and NMOS latch rows
set y_gate_latchn -4.85
set y_gate_latchp -5.35
paint_wire m1 0.26 -1.625 $y_cross_pad -1.625 $y_gate_latchn
paint_via1 -1.625 $y_gate_latchn v
paint_wire m1 0.26 1.625 $y_cross_pad 1.625 $y_gate_latchp
paint_via1 1.625 $y_gate_latchp v
paint_wire m2 0.2 -1.625 $y_gate_latchn $x_lane_latch $y_gate_latchn
paint_wire m2 0.2 -$x_lane_latch $y_gate_latchp 1.625 $y_gate_latchp

# Run the tail clock from its gate down the centre line
set y_tail_pad [comp1_gate_y pfet 0.42 $y_cross bottom]
paint_box m1 -0.475 [expr {$y_tail_pad - 0.115}] 0.1 [expr {$y_tail_pad + 0.115}]
paint_wire m1 0.2 0.0 $y_tail_pad 0.0 $y_ckt_jog

# Place the NMOS latch pair between dummies, resets outside
comp1_fet xlatchp nfet_01v8_lvt 0.42 0.15 1 -0.62 $y_latch top
comp1_fet xlatchn nfet_01v8_lvt 0.42 0.15 1 0.62 $y_latch top
comp1_fet xlatch_dummy_l nfet_01v8_lvt 0.42 0.15 1 -1.65 $y_latch top
comp1_fet xlatch_dummy_r nfet_01v8_lvt 0.42 0.15 1 1.65 $y_latch top
comp1_fet xrstlp nfet_01v8 0.42 0.15 1 -2.73 $y_latch bottom
comp1_fet xrstln nfet_01v8 0.42 0.15 1 2.73 $y_latch bottom
comp1_fet xrstxp nfet_01v8 0.42 1.0 1 -4.235 $y_latch bottom
comp1_fet xrstxn nfet_01v8 0.42 1.0 1 4.235 $y_latch bottom

set y_latch_top [comp1_gate_y nfet 0.42 $y_latch top]
set y_latch_bottom [comp1_gate_y nfet 0.42 $y_latch bottom]
set y_ckr [expr {$y_latch - 1.0}]
foreach side {-1 1} {
    set gate_track [expr {$side < 0 ? $y_gate_latchn : $y_gate_latchp}]
    set drain_track [expr {$side < 0 ? $y_gate_latchp : $y_gate_latchn}]

    # Connect the latch gates to the cross-coupled tracks
    set cx [expr {$side * 0.62}]
    paint_wire m1 0.26 $cx $y_latch_top $cx $gate_track
    paint_via1 $cx $gate_track v

    # Join the latch drain to the reset drain, then run up to the gate track
    set drain [expr {$side * 0.4}]
    set reset_drain [expr {$side * 2.51}]
    paint_via1 $drain $y_latch v
    paint_via1 $reset_drain $y_latch v
    paint_wire m2 0.2 $drain $y_latch $reset_drain $y_latch
    paint_wire m1 0.23 $reset_drain $y_latch $reset_drain $drain_track
    paint_via1 $reset_drain $drain_track v

    # Tie the sources to the vss ring
    paint_wire li 0.17 [expr {$side * 0.84}] $y_latch [expr {$side * 0.84}] -8.25
    paint_wire li 0.17 [expr {$side * 2.95}] $y_latch [expr {$side * 2.95}] -5.8
    paint_wire li 0.17 [expr {$side * 3.59}] $y_latch [expr {$side * 3.59}] -5.8

    # Tie the latch dummies to vss
    set cx [expr {$side * 1.65}]
    paint_box m1 [expr {$cx - 0.145}] [expr {$y_latch_top - 0.115}] [expr {$cx + 0.145}] [expr {$y_latch_top + 0.205}]
    paint_wire li 0.17 $cx $y_latch_top $cx -5.8
    paint_wire li 0.17 [expr {$cx - 0.22}] $y_latch [expr {$cx - 0.22}] -8.25
    paint_wire li 0.17 [expr {$cx + 0.22}] $y_latch [expr {$cx + 0.22}] -8.25

    # Take the node X reset drain to its lane
    set drain [expr {$side * 4.88}]
    paint_via1 $drain $y_latch v
    paint_wire m2 0.2 $drain $y_latch [expr {$side * $x_lane_node}] $y_latch

    # Connect the reset gates to the ckr track
    foreach cx [list [expr {$side * 2.73}] [expr {$side * 4.235}]] {
        paint_wire m1 0.26 $cx $y_latch_bottom $cx $y_ckr
        paint_via1 $cx $y_ckr v
    }
}
paint_wire m2 0.2 -4.235 $y_ckr 4.235 $y_ckr

# Run the side lanes on metal3
set y_buffer_in -10.75
foreach side {-1 1} {
    set x [expr {$side * $x_lane_node}]
    paint_wire m3 0.5 $x 1.3 $x $y_latch
    paint_via2 $x [expr {$side < 0 ? $y_xp : $y_xn}] h
    paint_via2 $x $y_cross_node h
    paint_via2 $x $y_latch h
    set x [expr {$side * $x_lane_latch}]
    paint_wire m3 0.5 $x $y_cross_latch $x $y_buffer_in
    paint_via2 $x $y_cross_latch h
    paint_via2 $x [expr {$side < 0 ? $y_gate_latchp : $y_gate_latchn}] h
    paint_via2 $x $y_buffer_in h
}

# Place the integration capacitors over the input pair, mirrored.
# The bottom plates overlap by 0.04 um at x = 0, so that their metal4 contact strips abut.
box -6.04um -1.8um -6.04um -1.8um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcxp w 4.2 l 4.2
box -0.02um -1.8um -0.02um -1.8um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcxn w 4.2 l 4.2
select cell xcxn
sideways
select clear

# Connect the top plates to the lanes and the bottom plates to vss
foreach side {-1 1} {
    set x_end [expr {$side * ($x_lane_node + 0.2)}]
    paint_box m4 [expr {min($side * 3.5, $x_end)}] 0.45 [expr {max($side * 3.5, $x_end)}] 0.95
    paint_via3 [expr {$side * $x_lane_node}] 0.7
    paint_box m3 [expr {min($side * 5.5, $side * 6.55)}] 2.5 [expr {max($side * 5.5, $side * 6.55)}] 3.65
    paint_via2 [expr {$side * 6.3}] 3.4 h
    paint_via1 [expr {$side * $x_vss}] 3.4 v
}

# Place the clock inverters, the latch buffers and the output latch, PMOS row over NMOS row.
# Each half holds a buffer and the NAND gate that it drives, so outn is drawn on the latchp side
# and outp on the latchn side.
set columns {
    -4.7 xbufp_p 0.42 xbufp_n 0.42
    -3.7 xnandn_pa 0.42 xnandn_na 0.84
    -2.65 xnandn_pb 0.42 xnandn_nb 0.84
    -0.75 xckt_p 0.84 xckt_n 0.42
    0.75 xckr_p 0.84 xckr_n 0.42
    2.65 xnandp_pb 0.42 xnandp_nb 0.84
    3.7 xnandp_pa 0.42 xnandp_na 0.84
    4.7 xbufn_p 0.42 xbufn_n 0.42
}
foreach {cx pname pwidth nname nwidth} $columns {
    comp1_fet $pname pfet_01v8 $pwidth 0.15 1 $cx $y_logic_p bottom
    comp1_fet $nname nfet_01v8 $nwidth 0.15 1 $cx $y_logic_n top
    set top [comp1_gate_y pfet $pwidth $y_logic_p bottom]
    set bottom [comp1_gate_y nfet $nwidth $y_logic_n top]
    paint_wire m1 0.26 $cx $top $cx $bottom
}

# Tie the logic sources to the rings
foreach x {-4.92 -3.92 -2.43 -0.97 0.97 2.43 3.92 4.92} {
    paint_wire li 0.17 $x $y_logic_p $x -8.95
}
foreach x {-4.92 -3.92 -0.97 0.97 3.92 4.92} {
    paint_wire li 0.17 $x $y_logic_n $x -13.9
}

# Join the parallel PMOS and the series NMOS of each NAND gate
foreach side {-1 1} {
    foreach y [list $y_logic_p $y_logic_n] {
        paint_box m1 [expr {min($side * 2.87, $side * 3.48)}] [expr {$y - 0.115}] [expr {max($side * 2.87, $side * 3.48)}] [expr {$y + 0.115}]
    }
}

# Bring the outputs to lanes between the columns and down to the bottom edge
set y_gate_outp -11.0
set y_gate_clk -11.5
set y_gate_outn -12.0
set y_bottom -14.2
foreach side {-1 1} {
    set lane [expr {$side * 2.0}]
    paint_via1 [expr {$side * 2.87}] $y_logic_p v
    paint_wire m2 0.2 [expr {$side * 2.87}] $y_logic_p $lane $y_logic_p
    paint_via1 $lane $y_logic_p v
    paint_via1 [expr {$side * 2.43}] $y_logic_n v
    paint_wire m2 0.26 [expr {$side * 2.43}] $y_logic_n $lane $y_logic_n
    paint_via1 $lane $y_logic_n v
    paint_wire m1 0.2 $lane $y_logic_p $lane $y_bottom
}

# Cross-couple the outputs in the gate channel, with clk between the two tracks
paint_via1 -2.65 $y_gate_outp v
paint_via1 2.0 $y_gate_outp v
paint_wire m2 0.2 -2.65 $y_gate_outp 2.0 $y_gate_outp
paint_via1 2.65 $y_gate_outn v
paint_via1 -2.0 $y_gate_outn v
paint_wire m2 0.2 -2.0 $y_gate_outn 2.65 $y_gate_outn

# Feed the latch nodes into the buffer gates
foreach side {-1 1} {
    set cx [expr {$side * 4.7}]
    paint_wire m2 0.2 $cx $y_buffer_in [expr {$side * $x_lane_latch}] $y_buffer_in
    paint_via1 $cx $y_buffer_in v
}

# Run each buffer output down a metal2 strap and into its NAND gate.
# The strap stands 0.28 um inside the drains, away from the buffer's gate column, because the buffer's
# gain multiplies that coupling onto the latch node.
set y_buffer_out -11.5
foreach side {-1 1} {
    set drain [expr {$side * 4.48}]
    set strap [expr {$side * 4.2}]
    foreach y [list $y_logic_p $y_logic_n] {
        paint_via1 $drain $y v
        paint_wire m2 0.26 $drain $y $strap $y
    }
    paint_wire m2 0.2 $strap $y_logic_p $strap $y_logic_n
    paint_wire m2 0.2 $strap $y_buffer_out [expr {$side * 3.7}] $y_buffer_out
    paint_via1 [expr {$side * 3.7}] $y_buffer_out v
}

# Feed clk into the inverters
paint_via1 -0.75 $y_gate_clk v
paint_via1 0.75 $y_gate_clk v
paint_wire m2 0.2 -0.75 $y_gate_clk 0.75 $y_gate_clk

# Take the inverter outputs to mirrored lanes, ckt up to the centre line and ckr up to the reset track
foreach side {-1 1} {
    set lane [expr {$side * 1.5}]
    foreach y [list $y_logic_p $y_logic_n] {
        paint_via1 [expr {$side * 0.53}] $y v
        paint_via1 $lane $y v
        paint_wire m2 0.2 [expr {$side * 0.53}] $y $lane $y
    }
    set y_end [expr {$side < 0 ? $y_ckt_jog : $y_ckr}]
    paint_wire m1 0.2 $lane $y_logic_n $lane $y_end
    paint_via1 $lane $y_end v
}
paint_via1 0.0 $y_ckt_jog v
paint_wire m2 0.2 -1.5 $y_ckt_jog 0.0 $y_ckt_jog

# Label the ports in the schematic's order
paint_label inp m2 -6.2 $y_inp 1
paint_label inn m2 6.2 $y_inn 2
paint_label clk m2 0.0 $y_gate_clk 3
paint_label outp m1 2.0 [expr {$y_bottom + 0.1}] 4
paint_label outn m1 -2.0 [expr {$y_bottom + 0.1}] 5
paint_label vdd m1 -$x_vdd 0.0 6
paint_label vss m1 -$x_vss -10.0 7

# Label the internal nets
paint_label tail m2 1.5 $y_tail
paint_label xp m2 -4.0 $y_xp
paint_label xn m2 4.0 $y_xn
paint_label latchp m2 -4.0 $y_gate_latchp
paint_label latchn m2 4.0 $y_gate_latchn
paint_label ckt m1 0.0 -8.0
paint_label ckr m2 0.0 $y_ckr
paint_label latchpb m2 -4.2 -11.2
paint_label latchnb m2 4.2 -11.2
paint_label nandn_mid m1 -3.175 $y_logic_n
paint_label nandp_mid m1 3.175 $y_logic_n

# Write the GDS and LEF
puts "comp1: writing comp1.gds and comp1.lef"
write_views comp1
quit -noprompt
