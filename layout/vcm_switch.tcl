# Top-plate switches S1 and S2

proc vcm_switch_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vcm_switch_device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args nf 1 guard 0
}

# Drop a via1 at (x, y); with h, m1 takes the 0.03 um overhang along x and m2 along y, with v the reverse
proc vcm_switch_via {x y {m1 h}} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    set y1 [expr {$y - 0.13}]
    set y2 [expr {$y + 0.13}]
    if {$m1 eq "h"} {
        vcm_switch_paint m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
        vcm_switch_paint m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    } else {
        vcm_switch_paint m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
        vcm_switch_paint m2 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    }
    vcm_switch_paint via1 $x1 $y1 $x2 $y2
}

# Draw one side of a tap ring, 0.41 um of tap under contacts, li and m1
proc vcm_switch_tap {diff contact x1 y1 x2 y2} {
    vcm_switch_paint $diff $x1 $y1 $x2 $y2
    vcm_switch_paint $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    vcm_switch_paint li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    vcm_switch_paint mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    vcm_switch_paint m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc vcm_switch_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

drc off
load vcm_switch

# Place S1 and S2 around the shared vcm source, with a dummy at each end.
# The dummies have their own diffusion and sit on vss, because dummies that share
# the drains would put devices on top_p and top_n that LVS keeps.
vcm_switch_device xdl sky130_fd_pr__nfet_01v8 -0.56 0 w 0.84 l 0.5 topc 0 botc 1
vcm_switch_device xs1 sky130_fd_pr__nfet_01v8 0.79 0 w 0.84 l 0.5 topc 0 botc 1
vcm_switch_device xs2 sky130_fd_pr__nfet_01v8 1.58 0 w 0.84 l 0.5 topc 0 botc 1
vcm_switch_device xdr sky130_fd_pr__nfet_01v8 2.93 0 w 0.84 l 0.5 topc 0 botc 1

# Take both drains and vcm up to metal2, mirrored about x = 1.725
foreach x {0.82 1.61 2.40} {
    vcm_switch_paint m1 $x 1.28 [expr {$x + 0.23}] 1.80
}
vcm_switch_via 0.935 1.65 v
vcm_switch_via 1.725 1.65 v
vcm_switch_via 2.515 1.65 v
vcm_switch_paint m2 0.805 1.49 1.065 2.42
vcm_switch_paint m2 1.595 1.49 1.855 2.42
vcm_switch_paint m2 2.385 1.49 2.645 2.42

# Join the gates and feed them at the centre
vcm_switch_paint m1 1.10 0.05 2.35 0.28
vcm_switch_via 1.725 -0.08 h

# Tie the dummies to the ring
foreach x {-0.53 0.26 2.96 3.75} {
    vcm_switch_paint m1 $x 1.28 [expr {$x + 0.23}] 2.10
}
vcm_switch_paint m1 -0.25 -0.40 0.21 0.28
vcm_switch_paint m1 3.24 -0.40 3.70 0.28

# Place the hold buffer below, its output under the centre of the gate bar
vcm_switch_device xbuf1_n sky130_fd_pr__nfet_01v8 0.14 -2.35 w 0.42 l 0.15 topc 1 botc 0
vcm_switch_device xbuf2_n sky130_fd_pr__nfet_01v8 1.14 -2.35 w 0.84 l 0.15 topc 1 botc 0
vcm_switch_device xbuf1_p sky130_fd_pr__pfet_01v8 -0.04 -4.05 w 0.84 l 0.15 topc 0 botc 0
vcm_switch_device xbuf2_p sky130_fd_pr__pfet_01v8 0.96 -4.89 w 1.68 l 0.15 topc 0 botc 0

# Join each inverter's gates across the well edge
vcm_switch_paint poly 0.43 -2.77 0.58 -2.35
vcm_switch_paint poly 1.43 -2.77 1.58 -2.35

# Tie the sources to vss and vdd
vcm_switch_paint m1 0.17 -2.59 0.40 -2.22
vcm_switch_paint m1 1.17 -2.59 1.40 -2.22
vcm_switch_paint m1 -0.96 -2.59 1.40 -2.36
vcm_switch_paint m1 0.17 -4.91 0.40 -3.74
vcm_switch_paint m1 1.17 -4.91 1.40 -4.58

# Route holdb to the second inverter.
# Its last run is m1 at the pad level, because a run on m2 there put 7 aF on top_p alone.
vcm_switch_via 0.725 -2.01 v
vcm_switch_via 0.725 -3.06 v
vcm_switch_paint m2 0.595 -3.19 0.855 -1.09
vcm_switch_paint m1 0.56 -1.22 1.65 -0.99
vcm_switch_via 0.725 -1.09 h

# Route gate up to the switches
vcm_switch_via 1.725 -1.80 v
vcm_switch_via 1.725 -3.06 v
vcm_switch_paint m2 1.595 -3.19 1.855 -0.08

# Bring hold in from the left edge
vcm_switch_paint m1 0.025 -1.64 0.65 -1.41
vcm_switch_via 0.185 -1.525 h
vcm_switch_paint m2 -1.31 -1.655 0.315 -1.395

# Tap the n-well on three sides, open towards the NMOS
vcm_switch_paint nwell -0.72 -5.44 2.73 -2.60
vcm_switch_tap nsd nsc -0.54 -5.26 2.55 -4.85
vcm_switch_tap nsd nsc -0.54 -5.26 -0.13 -2.78
vcm_switch_tap nsd nsc 2.14 -5.26 2.55 -2.78

# Ring the pair and the whole block with substrate taps
vcm_switch_tap psd psc -1.31 2.01 4.76 2.42
vcm_switch_tap psd psc -1.31 -0.74 4.76 -0.33
vcm_switch_tap psd psc -1.31 -6.19 4.76 -5.78
vcm_switch_tap psd psc -1.31 -6.19 -0.90 2.42
vcm_switch_tap psd psc 4.35 -6.19 4.76 2.42

# Label the ports and internal nets
vcm_switch_label top_p m2 0.935 2.30
vcm_switch_label vcm m2 1.725 2.30
vcm_switch_label top_n m2 2.515 2.30
vcm_switch_label hold m2 -1.10 -1.525
vcm_switch_label vss m1 1.725 -5.985
vcm_switch_label vdd m1 1.725 -5.055
vcm_switch_label holdb m2 0.725 -2.50
vcm_switch_label gate m2 1.725 -2.50

# Write the GDS
select top cell
gds write vcm_switch.gds
quit -noprompt
