# Top-plate switches S1 and S2

source [file join [file dirname [info script]] primitives.tcl]

drc off
load vcm_switch

# Place S1 and S2 around the shared vcm source, with a dummy at each end.
# The dummies have their own diffusion and sit on vss, because dummies that share
# the drains would put devices on top_p and top_n that LVS keeps.
generate_at xdl -0.56 0 sky130::sky130_fd_pr__nfet_01v8 w 0.84 l 0.5 topc 0 botc 1 nf 1 guard 0
generate_at xs1 0.79 0 sky130::sky130_fd_pr__nfet_01v8 w 0.84 l 0.5 topc 0 botc 1 nf 1 guard 0
generate_at xs2 1.58 0 sky130::sky130_fd_pr__nfet_01v8 w 0.84 l 0.5 topc 0 botc 1 nf 1 guard 0
generate_at xdr 2.93 0 sky130::sky130_fd_pr__nfet_01v8 w 0.84 l 0.5 topc 0 botc 1 nf 1 guard 0

# Take both drains and vcm up to metal2, mirrored about x = 1.725
foreach x {0.82 1.61 2.40} {
    paint_box m1 $x 1.28 [expr {$x + 0.23}] 1.80
}
paint_via1 0.935 1.65 v
paint_via1 1.725 1.65 v
paint_via1 2.515 1.65 v
paint_box m2 0.805 1.49 1.065 2.42
paint_box m2 1.595 1.49 1.855 2.42
paint_box m2 2.385 1.49 2.645 2.42

# Join the gates and feed them at the centre
paint_box m1 1.10 0.05 2.35 0.28
paint_via1 1.725 -0.08 h

# Tie the dummies to the ring
foreach x {-0.53 0.26 2.96 3.75} {
    paint_box m1 $x 1.28 [expr {$x + 0.23}] 2.10
}
paint_box m1 -0.25 -0.40 0.21 0.28
paint_box m1 3.24 -0.40 3.70 0.28

# Place the hold buffer below, its output under the centre of the gate bar
generate_at xbuf1_n 0.14 -2.35 sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 1 botc 0 nf 1 guard 0
generate_at xbuf2_n 1.14 -2.35 sky130::sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 topc 1 botc 0 nf 1 guard 0
generate_at xbuf1_p -0.04 -4.05 sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 topc 0 botc 0 nf 1 guard 0
generate_at xbuf2_p 0.96 -4.89 sky130::sky130_fd_pr__pfet_01v8 w 1.68 l 0.15 topc 0 botc 0 nf 1 guard 0

# Join each inverter's gates across the well edge
paint_box poly 0.43 -2.77 0.58 -2.35
paint_box poly 1.43 -2.77 1.58 -2.35

# Tie the sources to vss and vdd
paint_box m1 0.17 -2.59 0.40 -2.22
paint_box m1 1.17 -2.59 1.40 -2.22
paint_box m1 -0.96 -2.59 1.40 -2.36
paint_box m1 0.17 -4.91 0.40 -3.74
paint_box m1 1.17 -4.91 1.40 -4.58

# Route holdb to the second inverter.
# Its last run is m1 at the pad level, because a run on m2 there put 7 aF on top_p alone.
paint_via1 0.725 -2.01 v
paint_via1 0.725 -3.06 v
paint_box m2 0.595 -3.19 0.855 -1.09
paint_box m1 0.56 -1.22 1.65 -0.99
paint_via1 0.725 -1.09 h

# Route gate up to the switches
paint_via1 1.725 -1.80 v
paint_via1 1.725 -3.06 v
paint_box m2 1.595 -3.19 1.855 -0.08

# Bring hold in from the left edge
paint_box m1 0.025 -1.64 0.65 -1.41
paint_via1 0.185 -1.525 h
paint_box m2 -1.31 -1.655 0.315 -1.395

# Tap the n-well on three sides, open towards the NMOS
paint_box nwell -0.72 -5.44 2.73 -2.60
paint_tap nsd nsc -0.54 -5.26 2.55 -4.85
paint_tap nsd nsc -0.54 -5.26 -0.13 -2.78
paint_tap nsd nsc 2.14 -5.26 2.55 -2.78

# Ring the pair and the whole block with substrate taps
paint_tap psd psc -1.31 2.01 4.76 2.42
paint_tap psd psc -1.31 -0.74 4.76 -0.33
paint_tap psd psc -1.31 -6.19 4.76 -5.78
paint_tap psd psc -1.31 -6.19 -0.90 2.42
paint_tap psd psc 4.35 -6.19 4.76 2.42

# Label the ports, in the schematic's order, and the internal nets
paint_label top_p m2 0.935 2.30 1
paint_label vcm m2 1.725 2.30 3
paint_label top_n m2 2.515 2.30 2
paint_label hold m2 -1.10 -1.525 4
paint_label vss m1 1.725 -5.985 6
paint_label vdd m1 1.725 -5.055 5
paint_label holdb m2 0.725 -2.50
paint_label gate m2 1.725 -2.50

# Write the GDS and LEF
write_views vcm_switch
quit -noprompt
