# Calibration DAC half layout

source ../../layout/primitives.tcl

file delete -force caldac.gds caldac.lef

drc off
units microns
cellname rename (UNNAMED) caldac
load caldac

# Unit pitch
# A bottom plate must stand 1.34 um from any capm that it does not hold (capm.11), which sets the pitch.
set pitch_x 2.5
set pitch_y 2.95
set columns 18
set rows 10

# Bit of each row, bottom up (row 5 holds the small bits, mirrored about its centre)
set row_bits {0 {} 1 6 2 5 3 6 4 4 5 small 6 6 7 5 8 6 9 {}}
set small_bits {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3 dummy}

# Column gap that takes each plate down, keyed by row, and in the small row by the unit that carries the via
# Gap g lies between columns g and g + 1. Gap 0 carries node a, so no plate uses it.
set row_gap {1 13 2 11 3 12 4 9 6 3 7 4 8 2}
set small_gap {1 1 5 5 7 6 8 7 9 8 10 10 15 15}

# Channel track of each bit below the array
set track_y {6 -1.4 5 -1.9 4 -2.4 3 -2.9 2 -3.4 1 -3.9 0 -4.4}

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc gap_x {gap} {
    return [expr {[unit_x $gap] + 1.75}]
}

# Draw one 1 um x 1 um unit
# Every plate carries a tab below its capm for the via2 that takes it down, used or not, so that
# the units stay identical.
proc paint_unit {column row} {
    set x [unit_x $column]
    set y [unit_y $row]
    paint_box m3 [expr {$x - 0.14}] [expr {$y - 0.56}] [expr {$x + 1.14}] [expr {$y + 1.14}]
    paint_box mimcap $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    paint_box mimcc [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + 0.75}] [expr {$y + 0.75}]
    paint_box m4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Tie a unit's top plate to its own bottom plate
proc tie_unit {column row} {
    set x [unit_x $column]
    set y [unit_y $row]
    paint_via3 [expr {$x + 0.5}] [expr {$y - 0.3}]
    paint_box m4 [expr {$x + 0.2}] [expr {$y - 0.55}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Join the bottom plates of two neighbouring units in a row
proc bridge_right {column row} {
    set x [unit_x $column]
    set y [unit_y $row]
    paint_box m3 [expr {$x + 1.14}] [expr {$y - 0.14}] [expr {[unit_x [expr {$column + 1}]] - 0.14}] [expr {$y + 1.14}]
}

# Join the bottom plates of two neighbouring units in a column
proc bridge_up {column row} {
    set x [unit_x $column]
    set y [unit_y $row]
    paint_box m3 [expr {$x - 0.14}] [expr {$y + 1.14}] [expr {$x + 1.14}] [expr {[unit_y [expr {$row + 1}]] - 0.56}]
}

# Take a plate down through its tab and along a column gap to a channel track
proc plate_down {column row gap y_track} {
    set x [expr {[unit_x $column] + 0.5}]
    set y [expr {[unit_y $row] - 0.35}]
    paint_via2 $x $y
    paint_wire m2 0.26 $x $y [gap_x $gap] $y
    paint_wire m2 0.26 [gap_x $gap] $y [gap_x $gap] $y_track
    paint_via1 [gap_x $gap] $y_track
}

puts "caldac: drawing the unit array"

# Draw every unit and the dummy ring
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        paint_unit $column $row
    }
}
for {set column 0} {$column < $columns} {incr column} {
    foreach row [list 0 [expr {$rows - 1}]] {
        tie_unit $column $row
        if {$column < $columns - 1} {
            bridge_right $column $row
        }
    }
}
for {set row 1} {$row < $rows - 1} {incr row} {
    foreach column [list 0 [expr {$columns - 1}]] {
        tie_unit $column $row
    }
}
for {set row 0} {$row < $rows - 1} {incr row} {
    foreach column [list 0 [expr {$columns - 1}]] {
        bridge_up $column $row
    }
}

# Join the bit rows and take each down its gap
set a_x [gap_x 0]
foreach {row bits} $row_bits {
    if {$bits eq "" || $bits eq "small"} {
        continue
    }
    for {set column 1} {$column < $columns - 2} {incr column} {
        bridge_right $column $row
    }
    set gap [dict get $row_gap $row]
    plate_down $gap $row $gap [dict get $track_y $bits]
}

# Join the small-bit segments and take each down its gap
# The spare position at the end of the row joins the dummy ring.
set small_row 5
for {set index 0} {$index < 15} {incr index} {
    if {[lindex $small_bits $index] == [lindex $small_bits [expr {$index + 1}]]} {
        bridge_right [expr {$index + 1}] $small_row
    }
}
tie_unit 16 $small_row
bridge_right 16 $small_row
foreach {column gap} $small_gap {
    set bit [lindex $small_bits [expr {$column - 1}]]
    plate_down $column $small_row $gap [dict get $track_y $bit]
}

# Wire node a over the active rows and down gap 0
set a_top [expr {[unit_y 8] + 0.8}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {[unit_y $row] + 0.5}]
    set last [expr {$row == $small_row ? 15 : 16}]
    paint_box m4 [expr {$a_x - 0.3}] [expr {$y - 0.3}] [expr {[unit_x $last] + 0.8}] [expr {$y + 0.3}]
}
paint_box m4 [expr {$a_x - 0.3}] -1.95 [expr {$a_x + 0.3}] $a_top

puts "caldac: drawing the series unit and the reset of node a"

# A device with its gate contact on one side only is centred on its bounding box, so the origin is
# moved by this much to keep the diffusion on its row.
set pad_shift 0.155

# Series unit below gap 0, its bottom plate on node a and its top plate on top
set series_width 1.985
set series_right [expr {0.8 + $series_width}]
paint_box m3 0.66 -5.05 [expr {max($series_right + 0.14, 2.85)}] -1.45
paint_box mimcap 0.8 -4.3 $series_right -2.3
paint_box mimcc 1.05 -4.05 [expr {$series_right - 0.25}] -2.55
paint_box m4 1.0 -4.1 [expr {$series_right - 0.2}] -2.5
paint_via3 $a_x -1.7

# Reset of node a, its drain stacked up to the series unit's plate
place_device xares 2.0 [expr {-6.6 - $pad_shift}] sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 1
paint_stack 2.645 -4.85 1 3
paint_box m1 2.53 -6.39 2.76 -4.85
paint_box m1 1.24 -6.39 1.47 -5.585
paint_box m1 -0.3 -5.815 1.47 -5.585
paint_via1 2.0 -7.3

puts "caldac: drawing the drivers"

# Rows of the driver block
set y_vref -5.6
set y_pmos_top -6.2
set y_out_n -9.09
set y_vss -9.9
set y_in_n -10.72
set y_in_p -12.35
set y_vdd -13.4
set y_bottom -13.8
set y_out_gate [expr {$y_out_n + 0.485}]
set y_in_gate [expr {$y_in_n - 0.485}]

proc column_x {index} {
    return [expr {6.0 + 4.5 * $index}]
}

# Draw one tap strip under a rail
proc paint_tap {diff contact x1 x2 y} {
    paint_box $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    paint_box $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    paint_box mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x1 + 0.06}] [expr {$y - 0.145}] [expr {$x2 - 0.06}] [expr {$y + 0.145}]
}

# Draw an input-side inverter: NMOS over PMOS in the vdd well, gate pad between them
proc input_inverter {name x} {
    global y_in_n y_in_p y_vss y_vdd y_in_gate pad_shift
    place_device ${name}_n $x [expr {$y_in_n - $pad_shift}] sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    place_device ${name}_p $x $y_in_p sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0

    # Join the gates
    paint_box poly [expr {$x - 0.075}] [expr {$y_in_p + 0.47}] [expr {$x + 0.075}] [expr {$y_in_gate - 0.1}]

    # Tie the sources to the rails
    paint_box m1 [expr {$x - 0.335}] $y_in_n [expr {$x - 0.105}] $y_vss
    paint_box m1 [expr {$x - 0.335}] $y_vdd [expr {$x - 0.105}] $y_in_p

    # Join the drains on metal2
    paint_via1 [expr {$x + 0.22}] $y_in_n
    paint_via1 [expr {$x + 0.22}] $y_in_p
    paint_box m2 [expr {$x + 0.06}] [expr {$y_in_p - 0.16}] [expr {$x + 0.38}] [expr {$y_in_n + 0.16}]

    # Bring the gate out to the left
    paint_wire m1 0.23 [expr {$x - 1.4}] $y_in_gate $x $y_in_gate
    paint_via1 [expr {$x - 1.4}] $y_in_gate
}

# Draw a bit driver: the output inverter to vref or ground above its input inverter
proc bit_driver {bit x wref} {
    global y_pmos_top y_out_n y_vref y_vss y_in_gate y_out_gate y_in_n y_in_p y_bottom track_y pad_shift
    set y_out_p [expr {$y_pmos_top - $wref / 2.0}]
    place_device xdrv${bit}_out_p $x $y_out_p sky130::sky130_fd_pr__pfet_01v8_lvt w $wref l 0.35 nf 1 guard 0 topc 0 botc 0
    place_device xdrv${bit}_out_n $x [expr {$y_out_n + $pad_shift}] sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    input_inverter xdrv${bit}_in $x

    # Join the output gates
    paint_box poly [expr {$x - 0.075}] [expr {$y_out_gate + 0.1}] [expr {$x + 0.075}] [expr {$y_out_p - $wref / 2.0 - 0.05}]

    # Tie the output sources to vref and vss
    paint_box m1 [expr {$x - 0.435}] $y_out_p [expr {$x - 0.205}] $y_vref
    paint_box m1 [expr {$x - 0.335}] $y_vss [expr {$x - 0.105}] $y_out_n

    # Join the output drains and run them up to the bit's track
    paint_via1 [expr {$x + 0.32}] $y_out_p
    paint_via1 [expr {$x + 0.22}] $y_out_n
    paint_box m2 [expr {$x + 0.06}] [expr {$y_out_n - 0.16}] [expr {$x + 0.48}] [expr {$y_out_p + 0.16}]
    set y_track [dict get $track_y $bit]
    paint_wire m2 0.26 [expr {$x + 0.32}] $y_out_p [expr {$x + 0.32}] $y_track
    paint_via1 [expr {$x + 0.32}] $y_track

    # Take the input inverter's output up to the output gates
    paint_wire m2 0.26 [expr {$x + 0.22}] $y_in_gate [expr {$x - 0.9}] $y_in_gate
    paint_wire m2 0.26 [expr {$x - 0.9}] $y_in_gate [expr {$x - 0.9}] $y_out_gate
    paint_via1 [expr {$x - 0.9}] $y_out_gate
    paint_wire m1 0.23 [expr {$x - 0.9}] $y_out_gate $x $y_out_gate

    # Run the code input down to the bottom edge
    paint_wire m2 0.26 [expr {$x - 1.4}] $y_in_gate [expr {$x - 1.4}] $y_bottom
}

# Place the xrst buffer in the first two columns
set x_buffer_1 [column_x 0]
set x_buffer_2 [column_x 1]
input_inverter xxrst1 $x_buffer_1
input_inverter xxrst2 $x_buffer_2
paint_wire m2 0.26 [expr {$x_buffer_1 + 0.22}] $y_in_gate [expr {$x_buffer_2 - 1.4}] $y_in_gate
paint_wire m2 0.26 [expr {$x_buffer_1 - 1.4}] $y_in_gate [expr {$x_buffer_1 - 1.4}] $y_bottom

# Take xrsti to the reset gate
paint_wire m2 0.26 [expr {$x_buffer_2 + 0.22}] $y_in_n [expr {$x_buffer_2 + 0.22}] -7.3
paint_wire m2 0.26 2.0 -7.3 [expr {$x_buffer_2 + 0.22}] -7.3

# Place the bit drivers in bit order
set wrefs {6 1.68 5 0.84 4 0.42 3 0.42 2 0.42 1 0.42 0 0.42}
foreach {bit wref} $wrefs {
    bit_driver $bit [column_x [expr {8 - $bit}]] $wref
}

# Draw the wells, taps and rails
set x_left 3.8
set x_right 43.4
set x_vref_left [expr {[column_x 2] - 2.0}]
paint_box nwell [expr {$x_vref_left - 0.2}] -8.38 [expr {$x_right + 0.2}] [expr {$y_vref + 0.4}]
paint_tap nsd nsc $x_vref_left $x_right $y_vref
paint_tap psd psc $x_left $x_right $y_vss
paint_box nwell [expr {$x_left - 0.2}] [expr {$y_bottom}] [expr {$x_right + 0.2}] -11.43
paint_tap nsd nsc $x_left $x_right $y_vdd

# Join the bit buses in the channel
set bus_ends {6 {6.75 34.25} 5 {11.75 29.25} 4 {24.25 24.32} 3 {4.25 39.25} 2 {14.25 33.32} 1 {16.75 37.82} 0 {19.25 42.32}}
foreach {bit ends} $bus_ends {
    set y [dict get $track_y $bit]
    paint_wire m1 0.26 [lindex $ends 0] $y [lindex $ends 1] $y
}

# Tie the dummy ring to vss at its lower right corner
set x_tie [expr {[unit_x 17] + 0.5}]
paint_via2 $x_tie -0.35
paint_wire m2 0.26 $x_tie -0.35 $x_tie $y_vss
paint_via1 $x_tie $y_vss

puts "caldac: labelling"

# Label the ports in schematic order
paint_label top m4 1.8 -3.3 1
paint_label vref m1 [expr {$x_vref_left + 0.5}] $y_vref 2
paint_label vcm m1 -0.2 -5.7 3
paint_label vss m1 [expr {$x_left + 0.5}] $y_vss 4
paint_label vdd m1 [expr {$x_left + 0.5}] $y_vdd 5
paint_label xrst m2 [expr {$x_buffer_1 - 1.4}] [expr {$y_bottom + 0.1}] 6
set index 7
foreach bit {6 5 4 3 2 1 0} {
    paint_label code$bit m2 [expr {[column_x [expr {8 - $bit}]] - 1.4}] [expr {$y_bottom + 0.1}] $index
    incr index
}

# Label the internal nets
paint_label a m4 $a_x 10.0
foreach {bit ends} $bus_ends {
    paint_label b$bit m1 [lindex $ends 0] [dict get $track_y $bit]
}
paint_label xrstb m2 [expr {$x_buffer_1 + 1.5}] $y_in_gate
paint_label xrsti m2 5.0 -7.3

puts "caldac: writing caldac.gds and caldac.lef"
write_views caldac
quit -noprompt
