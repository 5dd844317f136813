* Main capacitor DAC, one half

* Input switch and break-before-make driver of one capacitor
* Junction areas follow the drawn widths at 0.29 um of diffusion each side.
.subckt cdac_bit bus vg b up dn cm vref vdd vss wsw=0.42 wref=0.42 wcm=0.42
xsw bus vg b vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ width follows the capacitor
xupi_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupi_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, so the ground switch opens first on a swap
xdni_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdni_n dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdng_p dng dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, late make to ground
xdng_n dng dnb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast fall, early break from ground
xdnc_p dnc dng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow rise, so vcm connects after a swap has settled
* The dnc inverter trips at 0.50 V (ss) to 0.54 V (ff) on a rising dng, where xgnd passes at most 0.22 uA (ff),
* so vcm opens before ground closes.
xdnc_n dnc dng vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ low trip
xref b upb vref vref sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ tau under 2 ns at ss
xgnd b dng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcmu b upb mid vss sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58} $ low vth, so vcm settles at ss
xcmd mid dnc cm vss sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58}
.ends cdac_bit

.subckt cdac top vref vcm vss vdd vg bus trk xrst up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0

* MSB sub-array on top
xc8_0 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_2 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_3 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_4 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_5 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_6 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_7 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_8 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_9 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_10 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_11 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_12 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_13 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_14 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_15 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_0 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_3 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_4 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_5 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_6 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_7 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_0 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_2 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_3 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_0 top b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_0 top b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LSB sub-array and termination on x
xc3_0 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_1 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_4 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_5 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_6 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_7 x b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_0 x b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_1 x b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2 x b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3 x b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_0 x b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_1 x b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc0_0 x b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_0 x b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridge, capm on x, so that the metal3 plate's parasitic loads the top plate and not x
xcb_0 x top sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb_1 x top sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcb_2 x top sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* x to ground, 45 Cu at x in all with the LSB sub-array and the parasitic of x
xcg_0 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_1 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_2 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_3 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_4 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_5 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_6 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_7 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_8 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_9 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_10 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_11 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_12 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_13 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_14 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_15 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_16 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_17 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_18 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_19 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_20 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_21 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_22 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_23 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_24 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_25 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_26 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcg_27 x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* The trim balances the LSB group's weight error at slow against fast with node X as extracted
* (15.0 fF besides its MIMs). Any change to the X wiring moves the balance, so refit the trim with it.
xcgt x vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25

* control inverters
xtrk_p trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrk_n trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxrst1_p xrstb xrst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxrst1_n xrstb xrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxrst2_p xrsti xrstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxrst2_n xrsti xrstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* x reset
xxres x xrsti vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so that x leaks little at ff

* common vcm node, released while tracking
xvcm_join cm trkb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries all 32 Cu

* Every driver breaks before it makes, through thresholds and skewed inverters (cdac_bit).

* capacitor 8, 16 Cu
xbit8 bus vg b8 up8 dn8 cm vref vdd vss cdac_bit wsw=6.72 wref=1.6 wcm=2.4

* capacitor 7, 8 Cu
xbit7 bus vg b7 up7 dn7 cm vref vdd vss cdac_bit wsw=3.36 wref=0.8 wcm=1.2

* capacitor 6, 4 Cu
xbit6 bus vg b6 up6 dn6 cm vref vdd vss cdac_bit wsw=1.68 wref=0.42 wcm=0.6

* capacitor 5, 2 Cu
xbit5 bus vg b5 up5 dn5 cm vref vdd vss cdac_bit wsw=0.84 wref=0.42 wcm=0.42

* capacitor 4, 1 Cu
xbit4 bus vg b4 up4 dn4 cm vref vdd vss cdac_bit wsw=0.42 wref=0.42 wcm=0.42

* capacitor 3, 8 Cu
xbit3 bus vg b3 up3 dn3 cm vref vdd vss cdac_bit wsw=3.36 wref=0.8 wcm=1.2

* capacitor 2, 4 Cu
xbit2 bus vg b2 up2 dn2 cm vref vdd vss cdac_bit wsw=1.68 wref=0.42 wcm=0.6

* capacitor 1, 2 Cu
xbit1 bus vg b1 up1 dn1 cm vref vdd vss cdac_bit wsw=0.84 wref=0.42 wcm=0.42

* capacitor 0, 1 Cu
xbit0 bus vg b0 up0 dn0 cm vref vdd vss cdac_bit wsw=0.42 wref=0.42 wcm=0.42

* capacitor 9, 1 Cu
xbit9 bus vg b9 up9 dn9 cm vref vdd vss cdac_bit wsw=0.42 wref=0.42 wcm=0.42

.ends cdac
