Heacal residual bench
* Calibration through the MSB and MSB-1 measurements of both halves, then read-back of their codes.

.include $ROOT/netlist/deviations.spice
.include $ROOT/netlist/heacal.spice
.model heacal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/heacal_ctrl.vvp"] delay=1n

* supplies through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10
vcommon common 0 {vcm}
rcommon common vcm 10

* clock, reset and calibration enable
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 50
vcal_en cal_en 0 {vdd}
vcal_avg1 cal_avg1 0 0
vcal_avg0 cal_avg0 0 0

* read-back select: entries 0 to 3 (P8, N8, P7, N7), 50 ns each from 15.70 us
vsel3 cal_sel3 0 0
vsel2 cal_sel2 0 0
vsel1 cal_sel1 0 pwl(0 0 15.80u 0 15.801u {vdd})
vsel0 cal_sel0 0 pwl(0 0 15.75u 0 15.751u {vdd} 15.80u {vdd} 15.801u 0 15.85u 0 15.851u {vdd})

* inputs idle at mid-scale through 100 ohm each
vinp_source inp_source 0 {vcm}
rinp inp_source vinp 100
vinn_source inn_source 0 {vcm}
rinn inn_source vinn 100

xdut vinp vinn vref vcm vdd 0 clk rst_n cal_en cal_avg1 cal_avg0 cal_sel3 cal_sel2 cal_sel1 cal_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done cal_sat
+ cal_word9 cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3 cal_word2 cal_word1 cal_word0 heacal

* read-back word as a signed number
bword word 0 v = -512*u(v(cal_word9)-{vdd/2}) + 256*u(v(cal_word8)-{vdd/2}) + 128*u(v(cal_word7)-{vdd/2})
+ + 64*u(v(cal_word6)-{vdd/2}) + 32*u(v(cal_word5)-{vdd/2}) + 16*u(v(cal_word4)-{vdd/2})
+ + 8*u(v(cal_word3)-{vdd/2}) + 4*u(v(cal_word2)-{vdd/2}) + 2*u(v(cal_word1)-{vdd/2}) + u(v(cal_word0)-{vdd/2})

.options method=gear reltol=1e-4 xtrtol=7
.control
save v(word) v(cal_sat) v(xdut.xcdacp.x) v(xdut.xcdacn.x)
tran 5n 15.9u 0 20n
meas tran word_p8 find v(word) at=15.73u
meas tran word_n8 find v(word) at=15.78u
meas tran word_p7 find v(word) at=15.83u
meas tran word_n7 find v(word) at=15.88u
meas tran cal_sat find v(cal_sat) at=15.88u
meas tran x_p_min min v(xdut.xcdacp.x) from=1.6u to=15.62u
meas tran x_p_max max v(xdut.xcdacp.x) from=1.6u to=15.62u
meas tran x_n_min min v(xdut.xcdacn.x) from=1.6u to=15.62u
meas tran x_n_max max v(xdut.xcdacn.x) from=1.6u to=15.62u
let x_cal_min_v = x_p_min
if x_n_min < x_p_min
  let x_cal_min_v = x_n_min
end
let x_cal_max_v = x_p_max
if x_n_max > x_p_max
  let x_cal_max_v = x_n_max
end
echo x_cal_min_v = $&x_cal_min_v
echo x_cal_max_v = $&x_cal_max_v
foreach half p n
  foreach unit 8_0 8_1 8_2 8_3 8_4 8_5 8_6 8_7 8_8 8_9 8_10 8_11 8_12 8_13 8_14 8_15 7_0 7_1 7_2 7_3 7_4 7_5 7_6 7_7 6_0 6_1 6_2 6_3 5_0 5_1 4_0 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7 2_0 2_1 2_2 2_3 1_0 1_1 0_0 9_0 b_0 b_1 b_2 g_0 g_1 g_2 g_3 g_4 g_5 g_6 g_7 g_8 g_9 g_10 g_11 g_12 g_13 g_14 g_15 g_16 g_17 g_18 g_19 g_20 g_21 g_22 g_23 g_24 g_25 g_26 g_27 gt
    print @c.xdut.xcdac{$half}.xc{$unit}.c1[capacitance] >> capacitors.txt
  end
  foreach unit s 6_0 6_1 6_2 6_3 6_4 6_5 6_6 6_7 6_8 6_9 6_10 6_11 6_12 6_13 6_14 6_15 6_16 6_17 6_18 6_19 6_20 6_21 6_22 6_23 6_24 6_25 6_26 6_27 6_28 6_29 6_30 6_31 6_32 6_33 6_34 6_35 6_36 6_37 6_38 6_39 6_40 6_41 6_42 6_43 6_44 6_45 6_46 6_47 6_48 6_49 6_50 6_51 6_52 6_53 6_54 6_55 6_56 6_57 6_58 6_59 6_60 6_61 6_62 6_63 5_0 5_1 5_2 5_3 5_4 5_5 5_6 5_7 5_8 5_9 5_10 5_11 5_12 5_13 5_14 5_15 5_16 5_17 5_18 5_19 5_20 5_21 5_22 5_23 5_24 5_25 5_26 5_27 5_28 5_29 5_30 5_31 4_0 4_1 4_2 4_3 4_4 4_5 4_6 4_7 4_8 4_9 4_10 4_11 4_12 4_13 4_14 4_15 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7 2_0 2_1 2_2 2_3 1_0 1_1 0_0
    print @c.xdut.xcal{$half}.xc{$unit}.c1[capacitance] >> capacitors.txt
  end
  print @c.xdut.xcdac{$half}.cw_x[capacitance] >> capacitors.txt
  print @c.xdut.xcal{$half}.cw_a[capacitance] >> capacitors.txt
end
.endc
.end
