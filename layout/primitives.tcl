# Drawing primitives

# Round to the 5 nm grid
# Vias and wires are centred on the grid before their edges are computed. An edge rounded on its
# own can shrink a via below its minimum, and Magic then writes it with no cut.
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint a rectangle given by two corners, in microns
proc paint_box {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Paint a rectangle of half sizes dx and dy about a centre
proc paint_pad {layer x y dx dy} {
    set x [grid $x]
    set y [grid $y]
    paint_box $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Paint a straight wire along its centre line, from (x1, y1) to (x2, y2)
proc paint_wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        set y [grid $y1]
        paint_box $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
    } elseif {$x1 == $x2} {
        set x [grid $x1]
        paint_box $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "paint_wire: ($x1, $y1) to ($x2, $y2) is neither horizontal nor vertical"
    }
}

# Paint horizontal and vertical wires by their centre line and ends
proc paint_hwire {layer y x1 x2 {width 0.3}} {
    paint_wire $layer $width $x1 $y $x2 $y
}

proc paint_vwire {layer x y1 y2 {width 0.3}} {
    paint_wire $layer $width $x $y1 $x $y2
}

# Draw a tap strip, with its contacts, local interconnect and metal1 inset from the diffusion
proc paint_tap {diff contact x1 y1 x2 y2} {
    paint_box $diff $x1 $y1 $x2 $y2
    paint_box $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    paint_box mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Draw a local-interconnect contact and the vias above it, each with its landing pads
proc paint_mcon {x y} {
    paint_pad li $x $y 0.085 0.085
    paint_pad mcon $x $y 0.085 0.085
    paint_pad m1 $x $y 0.145 0.145
}

# A via1's pads are square, or with v metal1 takes its 0.03 um overhang along y and metal2 along x,
# and with h the reverse, so that a pad fits between close wires
proc paint_via1 {x y {shape square}} {
    switch $shape {
        square {
            paint_pad m1 $x $y 0.16 0.16
            paint_pad m2 $x $y 0.16 0.16
        }
        v {
            paint_pad m1 $x $y 0.13 0.16
            paint_pad m2 $x $y 0.16 0.13
        }
        h {
            paint_pad m1 $x $y 0.16 0.13
            paint_pad m2 $x $y 0.13 0.16
        }
        default {
            error "paint_via1: unknown shape $shape"
        }
    }
    paint_pad via1 $x $y 0.13 0.13
}

# A via2's pads are square, or with h metal2 is narrowed in y under a wider metal3 pad
proc paint_via2 {x y {shape square}} {
    switch $shape {
        square {
            paint_pad m2 $x $y 0.19 0.19
            paint_pad m3 $x $y 0.2 0.2
        }
        h {
            paint_pad m2 $x $y 0.185 0.14
            paint_pad m3 $x $y 0.25 0.25
        }
        default {
            error "paint_via2: unknown shape $shape"
        }
    }
    paint_pad via2 $x $y 0.14 0.14
}

proc paint_via3 {x y} {
    paint_pad m3 $x $y 0.25 0.25
    paint_pad m4 $x $y 0.25 0.25
    paint_pad via3 $x $y 0.16 0.16
}

proc paint_via4 {x y} {
    paint_pad m4 $x $y 0.65 0.65
    paint_pad m5 $x $y 0.65 0.65
    paint_pad via4 $x $y 0.59 0.59
}

# Stack vias from metal `from` up to metal `to` at one point
proc paint_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        paint_via$level $x $y
    }
}

# Label a net on a small box of one layer; with an index the label is a port
proc paint_label {net layer x y {index ""}} {
    set x [grid $x]
    set y [grid $y]
    box [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $net FreeSans 0.2 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Generate a device in place, drawn by the generator from the point (x, y)
proc generate_at {name x y gen args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell $gen $name {*}$args
}

# Place a generated device with its origin on (x, y)
# The generator draws around the current box, so the box is cleared first. Equal parameters share one cell.
proc place_device {name x y gen args} {
    global placed_cells
    set key [concat $gen $args]
    if {![info exists placed_cells($key)]} {
        box 0 0 0 0
        magic::gencell $gen device_scratch {*}$args
        set placed_cells($key) [instance list celldef device_scratch]
        select cell device_scratch
        delete
    }
    box 0 0 0 0
    getcell $placed_cells($key) child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Write the GDS and the LEF abstract of the top cell
proc write_views {cell} {
    select top cell
    gds write $cell.gds
    lef write $cell.lef
}
