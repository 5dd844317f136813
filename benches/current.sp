Heacal current bench
* Conversions of the calibrated converter after cal_done, with Comp2 off; currents go to currents.txt.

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

* clock, reset and calibration
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 300n 0 301n {vdd})
rreset reset_source rst_n 50
vcal_en cal_en 0 {vdd}
vcal_avg1 cal_avg1 0 0
vcal_avg0 cal_avg0 0 0
vsel3 cal_sel3 0 0
vsel2 cal_sel2 0 0
vsel1 cal_sel1 0 0
vsel0 cal_sel0 0 0

* a steady input of +0.3 V through 100 ohm each
vinp_source inp_source 0 {vcm + 0.15}
rinp inp_source vinp 100
vinn_source inn_source 0 {vcm - 0.15}
rinn inn_source vinn 100

xdut vinp vinn vref vcm vdd 0 clk rst_n cal_en cal_avg1 cal_avg0 cal_sel3 cal_sel2 cal_sel1 cal_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done cal_sat
+ cal_word9 cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3 cal_word2 cal_word1 cal_word0 heacal

.options method=gear reltol=1e-4 xtrtol=7
.control
set wr_singlescale
set wr_vecnames
save i(vsupply) i(vreference) i(vcommon) v(dvalid) v(cal_done)
* calibration ends at 29.6 us, and dvalid rises at 31.6, 33.6 and 35.6 us
tran 5n 35.8u 0 20n
let i_vdd = i(vsupply)
let i_vref = i(vreference)
let i_vcm = i(vcommon)
let dvalid = v(dvalid)
let cal_done = v(cal_done)
wrdata currents.txt i_vdd i_vref i_vcm dvalid cal_done
.endc
.end
