* Main DAC half: leakage of node x through its reset switch

.options gmin=1e-15

* supplies, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc vcm 0 {vcm}

* two halves after sampling, x held at the ends of its conversion range (0.19 V and 0.81 V)
xlow top vref vcm 0 vdd 0 vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ x_low low9 low8 low7 low6 low5 low4 low3 low2 low1 low0 cdac
xhigh top vref vcm 0 vdd 0 vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ x_high high9 high8 high7 high6 high5 high4 high3 high2 high1 high0 cdac
vtop top 0 {vcm}
vxlow x_low 0 0.19
vxhigh x_high 0 0.81

.control
set num_threads=1
op
let leak_low_pa = i(vxlow)*1e12
let leak_high_pa = i(vxhigh)*1e12
let leak_pa = max(abs(leak_low_pa), abs(leak_high_pa))
echo "leak_low_pa = $&leak_low_pa"
echo "leak_high_pa = $&leak_high_pa"
echo "leak_pa = $&leak_pa"
quit
.endc

.end
