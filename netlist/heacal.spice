* Heacal converter
* The deck gives the global parameters dev_<half>_<unit> (a deviations file) and the d_cosim
* model heacal_ctrl_model that runs the controller image.
.include deviation_capacitors.spice

.subckt heacal vinp vinn vref vcm vdd vss clk rst_n cal_en cal_avg1 cal_avg0
+ cal_sel3 cal_sel2 cal_sel1 cal_sel0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done cal_sat cal_word9 cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3
+ cal_word2 cal_word1 cal_word0

* sampling switches
xbootp vinp bus_p vg_p trk vdd vss bootsw
xbootn vinn bus_n vg_n trk vdd vss bootsw

* main DAC halves and their capacitor deviations
xcdacp top_p vref vcm vss vdd vg_p bus_p trk_drv xrst
+ p_up9 p_up8 p_up7 p_up6 p_up5 p_up4 p_up3 p_up2 p_up1 p_up0
+ p_dn9 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0
+ x_p b9_p b8_p b7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p cdac
xcdacn top_n vref vcm vss vdd vg_n bus_n trk_drv xrst
+ n_up9 n_up8 n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0
+ n_dn9 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2 n_dn1 n_dn0
+ x_n b9_n b8_n b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n cdac
xdevp top_p x_p b9_p b8_p b7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p vss cdac_deviations_p
xdevn top_n x_n b9_n b8_n b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n vss cdac_deviations_n

* calibration DAC halves
xcalp top_p vref vcm vss vdd xrst cal_p6 cal_p5 cal_p4 cal_p3 cal_p2 cal_p1 cal_p0 caldac
xcaln top_n vref vcm vss vdd xrst cal_n6 cal_n5 cal_n4 cal_n3 cal_n2 cal_n1 cal_n0 caldac

* S1 and S2
xhold top_p top_n vcm hold vdd vss vcm_switch

* comparators
* The inputs are crossed because each top plate moves opposite to its own input.
xcomp1 top_n top_p comp1_clk comp1_p comp1_n vdd vss comp1
xcomp2 top_n top_p comp2_clk comp2_ooc comp2_en comp2_out vdd vss comp2

* controller
ainputs [cal_avg1 cal_avg0 clk rst_n cal_en comp1_p comp1_n comp2_out cal_sel3 cal_sel2 cal_sel1 cal_sel0]
+ [d_cal_avg1 d_cal_avg0 d_clk d_rst_n d_cal_en d_comp1_p d_comp1_n d_comp2_out d_cal_sel3 d_cal_sel2
+ d_cal_sel1 d_cal_sel0] heacal_sense
actrl [d_cal_avg1 d_cal_avg0 d_clk d_rst_n d_cal_en d_comp1_p d_comp1_n d_comp2_out d_cal_sel3 d_cal_sel2
+ d_cal_sel1 d_cal_sel0]
+ [d_trk d_trk_drv d_hold d_xrst d_comp1_clk d_comp2_clk d_comp2_ooc d_comp2_en d_p_up9 d_p_up8
+ d_p_up7 d_p_up6 d_p_up5 d_p_up4 d_p_up3 d_p_up2 d_p_up1 d_p_up0 d_p_dn9 d_p_dn8 d_p_dn7 d_p_dn6
+ d_p_dn5 d_p_dn4 d_p_dn3 d_p_dn2 d_p_dn1 d_p_dn0 d_n_up9 d_n_up8 d_n_up7 d_n_up6 d_n_up5 d_n_up4
+ d_n_up3 d_n_up2 d_n_up1 d_n_up0 d_n_dn9 d_n_dn8 d_n_dn7 d_n_dn6 d_n_dn5 d_n_dn4 d_n_dn3 d_n_dn2
+ d_n_dn1 d_n_dn0 d_cal_p6 d_cal_p5 d_cal_p4 d_cal_p3 d_cal_p2 d_cal_p1 d_cal_p0 d_cal_n6 d_cal_n5
+ d_cal_n4 d_cal_n3 d_cal_n2 d_cal_n1 d_cal_n0 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4
+ d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_done d_cal_sat d_cal_word9 d_cal_word8 d_cal_word7
+ d_cal_word6 d_cal_word5 d_cal_word4 d_cal_word3 d_cal_word2 d_cal_word1 d_cal_word0] heacal_ctrl_model
adrive [d_trk d_trk_drv d_hold d_xrst d_comp1_clk d_comp2_clk d_comp2_ooc d_comp2_en
+ d_p_up9 d_p_up8 d_p_up7 d_p_up6 d_p_up5 d_p_up4 d_p_up3 d_p_up2 d_p_up1 d_p_up0 d_p_dn9 d_p_dn8
+ d_p_dn7 d_p_dn6 d_p_dn5 d_p_dn4 d_p_dn3 d_p_dn2 d_p_dn1 d_p_dn0 d_n_up9 d_n_up8 d_n_up7 d_n_up6
+ d_n_up5 d_n_up4 d_n_up3 d_n_up2 d_n_up1 d_n_up0 d_n_dn9 d_n_dn8 d_n_dn7 d_n_dn6 d_n_dn5 d_n_dn4
+ d_n_dn3 d_n_dn2 d_n_dn1 d_n_dn0 d_cal_p6 d_cal_p5 d_cal_p4 d_cal_p3 d_cal_p2 d_cal_p1 d_cal_p0
+ d_cal_n6 d_cal_n5 d_cal_n4 d_cal_n3 d_cal_n2 d_cal_n1 d_cal_n0]
+ [trk trk_drv hold xrst comp1_clk comp2_clk comp2_ooc comp2_en p_up9 p_up8 p_up7 p_up6 p_up5 p_up4
+ p_up3 p_up2 p_up1 p_up0 p_dn9 p_dn8 p_dn7 p_dn6 p_dn5 p_dn4 p_dn3 p_dn2 p_dn1 p_dn0 n_up9 n_up8
+ n_up7 n_up6 n_up5 n_up4 n_up3 n_up2 n_up1 n_up0 n_dn9 n_dn8 n_dn7 n_dn6 n_dn5 n_dn4 n_dn3 n_dn2
+ n_dn1 n_dn0 cal_p6 cal_p5 cal_p4 cal_p3 cal_p2 cal_p1 cal_p0 cal_n6 cal_n5 cal_n4 cal_n3 cal_n2
+ cal_n1 cal_n0] heacal_drive
aresult [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_cal_done d_cal_sat
+ d_cal_word9 d_cal_word8 d_cal_word7 d_cal_word6 d_cal_word5 d_cal_word4 d_cal_word3 d_cal_word2
+ d_cal_word1 d_cal_word0]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done cal_sat cal_word9
+ cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3 cal_word2 cal_word1 cal_word0] heacal_result

* Sense at mid-supply with no undefined band, because Icarus counts 0-X and X-1 as two clock edges.
* Control bridges switch in 0.5 ns and drive only the blocks' own input inverters.
.model heacal_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model heacal_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model heacal_result dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* estimated wire loads between blocks
cw_top_p top_p vss 5f
cw_top_n top_n vss 5f
cw_bus_p bus_p vss 4f
cw_bus_n bus_n vss 4f
cw_vg_p vg_p vss 4f
cw_vg_n vg_n vss 4f
cw_comp1_p comp1_p vss 3f
cw_comp1_n comp1_n vss 3f
cw_comp2 comp2_out vss 3f
.ends heacal
