* S1 and S2 differential error over one calibration measurement

.options method=gear reltol=1e-4

* supply, and common mode through 10 ohm
vsupply vdd 0 {vdd}
vcommon common 0 {vcm}
rcommon common vcm 10

* hold falls at 20 ns with a 1 ns edge through the controller's source resistance
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rhold hold_src hold 1k

* top plates of 37 unit MIMs each
xcp top_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93
xcn top_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93

* switches
xdut top_p top_n vcm hold vdd 0 vcm_switch

.control
set num_threads=1
save top_p top_n
tran 0.2n 2020n

* error 2 us after the switches open, referred to the input through the smallest k (0.81), 1 LSB = 1.953 mV
let last = length(time) - 1
let switch_error_lsb = (v(top_p)[last] - v(top_n)[last]) / (0.81 * 1.953e-3)
echo "switch_error_lsb = $&switch_error_lsb"
quit
.endc

.end
