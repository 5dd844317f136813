* Bootstrapped switch stress over whole conversion frames

.options method=gear reltol=1e-4 gmin=1e-15

* supplies and common mode
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vreference vref 0 {vref}

* input through 100 ohm: 1 V in the first frame, 0 V in the second, a rising ramp in the third
vinput input 0 pwl(0 1.0 2050n 1.0 2060n 0 4050n 0 4100n 0 4662n 1.0 6100n 1.0)
rinput input vin 100

* phases of an 8 MHz clock from a frame start at 100 ns, 2 us a frame, with 0.5 ns edges like the controller's
* trk is high for cycles 0 to 3 and half of cycle 4, S1, S2 and the X reset open at cycle 4, and the
* bottom plates leave the bus at cycle 5, then move to the rail opposite to the next frame's input.
vtrk trk 0 pwl(0 0 100n 0 100.5n {vdd} 662.5n {vdd} 663n 0
+ 2100n 0 2100.5n {vdd} 2662.5n {vdd} 2663n 0
+ 4100n 0 4100.5n {vdd} 4662.5n {vdd} 4663n 0)
vhold hold 0 pwl(0 1 600n 1 600.5n 0 2100n 0 2100.5n 1 2600n 1 2600.5n 0 4100n 0 4100.5n 1 4600n 1 4600.5n 0)
vdrive drive 0 pwl(0 1 100n 1 100.5n 0 725n 0 725.5n 1 2100n 1 2100.5n 0 2725n 0 2725.5n 1
+ 4100n 1 4100.5n 0 4725n 0 4725.5n 1)
vrail rail 0 pwl(0 0 725n 0 725.5n {vcm} 912.5n {vcm} 913n {vref} 2725n {vref} 2725.5n {vcm}
+ 2912.5n {vcm} 2913n 0 4725n 0 4725.5n {vcm} 4912.5n {vcm} 4913n {vref})

* device under test
xdut vin bus vg trk vdd 0 bootsw

* array input switches of one main DAC half, gate on vg and drain on bus
xsw8 bus vg b8 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsw7 bus vg b7 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xsw6 bus vg b6 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsw5 bus vg b5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsw4 bus vg b4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3 bus vg b3 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
xsw2 bus vg b2 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsw1 bus vg b1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsw0 bus vg b0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw9 bus vg b9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom plates: one MIM a group to the top plate or node X, with the array's wiring and driver junctions
xc8 top b8 sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45
xc7 top b7 sky130_fd_pr__cap_mim_m3_1 w=5.93 l=5.93
xc6 top b6 sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xc5 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
xc4 top b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.93 l=5.93
xc2 x b2 sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xc1 x b1 sky130_fd_pr__cap_mim_m3_1 w=2.89 l=2.89
xc0 x b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9 x b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbridge top x sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
xcground x 0 sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
cw8 b8 0 7f
cw7 b7 0 4f
cw6 b6 0 2.5f
cw5 b5 0 2f
cw4 b4 0 1.5f
cw3 b3 0 4f
cw2 b2 0 2.5f
cw1 b1 0 2f
cw0 b0 0 1.5f
cw9 b9 0 1.5f
ctop top 0 60f
cbus bus 0 14f
cvg vg 0 12f

* top plate and node X held at vcm until the sampling instant
.model held sw vt=0.5 vh=0.1 ron=100 roff=1e13
stop top vcm hold 0 held
sx x vcm hold 0 held

* bottom-plate drivers, released while tracking
* Each driver moves its plate with a time constant of about 0.3 ns, as the array's own drivers do.
rdrive8 b8 d8 2k
sdrive8 d8 rail drive 0 held
rdrive7 b7 d7 4k
sdrive7 d7 rail drive 0 held
rdrive6 b6 d6 7.5k
sdrive6 d6 rail drive 0 held
rdrive5 b5 d5 15k
sdrive5 d5 rail drive 0 held
rdrive4 b4 d4 28k
sdrive4 d4 rail drive 0 held
rdrive3 b3 d3 4k
sdrive3 d3 rail drive 0 held
rdrive2 b2 d2 7.5k
sdrive2 d2 rail drive 0 held
rdrive1 b1 d1 15k
sdrive1 d1 rail drive 0 held
rdrive0 b0 d0 28k
sdrive0 d0 rail drive 0 held
rdrive9 b9 d9 28k
sdrive9 d9 rail drive 0 held

.control
set num_threads=1
tran 50p 6100n 0 0.5n
* every node is kept, so that heacal.stress can find each terminal of the cell as simulated
write stress.raw
quit
.endc

.end
