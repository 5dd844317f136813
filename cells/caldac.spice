* Calibration DAC, one half

* Bit driver, vref or ground
.subckt caldac_driver code b vref vdd vss wref=0.42
xin_p cb code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin_n cb code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_p b cb vref vref sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 ad={0.29*wref} as={0.29*wref} pd={2*wref+0.58} ps={2*wref+0.58} $ width follows the bit
xout_n b cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends caldac_driver

.subckt caldac top vref vcm vss vdd xrst code6 code5 code4 code3 code2 code1 code0

* series capacitor to top
* A 2 um unit couples the 1 um units of node a, so the step tracks Cu over the cap corners.
xcs top a sky130_fd_pr__cap_mim_m3_1 w=1.985 l=2 $ step Cu/128 at tt with the extracted parasitic of a

* bit 6, 64 units
xc6_0 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_1 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_2 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_3 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_4 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_5 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_6 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_7 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_8 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_9 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_10 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_11 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_12 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_13 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_14 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_15 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_16 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_17 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_18 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_19 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_20 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_21 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_22 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_23 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_24 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_25 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_26 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_27 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_28 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_29 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_30 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_31 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_32 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_33 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_34 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_35 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_36 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_37 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_38 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_39 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_40 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_41 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_42 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_43 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_44 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_45 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_46 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_47 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_48 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_49 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_50 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_51 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_52 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_53 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_54 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_55 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_56 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_57 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_58 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_59 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_60 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_61 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_62 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_63 a b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 5, 32 units
xc5_0 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_1 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_2 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_3 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_4 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_5 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_6 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_7 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_8 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_9 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_10 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_11 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_12 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_13 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_14 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_15 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_16 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_17 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_18 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_19 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_20 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_21 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_22 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_23 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_24 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_25 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_26 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_27 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_28 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_29 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_30 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_31 a b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 4, 16 units
xc4_0 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_1 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_2 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 a b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 3, 8 units
xc3_0 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_2 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 a b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 2, 4 units
xc2_0 a b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 a b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_2 a b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 a b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 1, 2 units
xc1_0 a b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_1 a b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 0, 1 units
xc0_0 a b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* xrst buffer
xxrst1_p xrstb xrst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxrst1_n xrstb xrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxrst2_p xrsti xrstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xxrst2_n xrsti xrstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset of a, at code 64 so that a stays within the rails over the whole code range
xares a xrsti vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so that a holds for 2 us at ff

* driver 6
xdrv6 code6 b6 vref vdd vss caldac_driver wref=1.68 $ tau 1.7 ns at ss

* driver 5
xdrv5 code5 b5 vref vdd vss caldac_driver wref=0.84

* driver 4
xdrv4 code4 b4 vref vdd vss caldac_driver wref=0.42

* driver 3
xdrv3 code3 b3 vref vdd vss caldac_driver wref=0.42

* driver 2
xdrv2 code2 b2 vref vdd vss caldac_driver wref=0.42

* driver 1
xdrv1 code1 b1 vref vdd vss caldac_driver wref=0.42

* driver 0
xdrv0 code0 b0 vref vdd vss caldac_driver wref=0.42

.ends caldac
