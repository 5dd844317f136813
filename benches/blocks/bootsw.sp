* Bootstrapped switch with the main DAC as load

.options method=gear reltol=1e-4 gmin=1e-15

* supplies, reference and common mode through 10 ohm
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 10

* input through 100 ohm: 1.0 V, 0 V, then 1.03 V and the on-resistance levels from -0.03 V to 1.03 V,
* reached by 10 ns ramps while tracking
vinsrc vin_src 0 pwl(0 1.0 400n 1.0 400.5n 0 720n 0 720.5n 1.03 800n 1.03 810n -0.03
+ 860n -0.03 870n 0 920n 0 930n 0.25 980n 0.25 990n 0.5 1040n 0.5 1050n 0.75
+ 1100n 0.75 1110n 1.0 1160n 1.0 1170n 1.03)
rin vin_src vin 100

* phases, 0.5 ns edges
* Tracking starts at 50 ns with the bottom plates at ground and the input at 1 V, at 500 ns with the
* bottom plates at vref and the input at 0 V, and at 760 ns with the input at 1.03 V.
vtrk trk 0 pwl(0 0 50n 0 50.5n {vdd} 300n {vdd} 300.5n 0 500n 0 500.5n {vdd} 700n {vdd} 700.5n 0
+ 760n 0 760.5n {vdd})
vtrkdrv trk_drv 0 pwl(0 0 50n 0 50.5n {vdd} 362n {vdd} 362.5n 0 500n 0 500.5n {vdd})
vdn dn 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
vup up 0 pwl(0 0 420n 0 420.5n {vdd} 500n {vdd} 500.5n 0)
vhold hold 0 pwl(0 {vdd} 250n {vdd} 250.5n 0 500n 0 500.5n {vdd})

* device under test, loaded by the main DAC and the top-plate switches
xdut vin bus vg trk vdd 0 bootsw
xcdac top vref vcm 0 vdd vg bus trk_drv hold up up up up up up up up up up dn dn dn dn dn dn dn dn dn dn
+ x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
xs12 top top_n vcm hold vdd 0 vcm_switch
ctop top 0 60f
ctopn top_n 0 400f

* test current into the largest bottom plate, +itest then -itest at each input level
.param itest=10u
itst 0 b8 pwl(0 0 820n 0 820.5n {itest} 836n {itest} 836.5n {-itest} 852n {-itest} 852.5n 0
+ 880n 0 880.5n {itest} 896n {itest} 896.5n {-itest} 912n {-itest} 912.5n 0
+ 940n 0 940.5n {itest} 956n {itest} 956.5n {-itest} 972n {-itest} 972.5n 0
+ 1000n 0 1000.5n {itest} 1016n {itest} 1016.5n {-itest} 1032n {-itest} 1032.5n 0
+ 1060n 0 1060.5n {itest} 1076n {itest} 1076.5n {-itest} 1092n {-itest} 1092.5n 0
+ 1120n 0 1120.5n {itest} 1136n {itest} 1136.5n {-itest} 1152n {-itest} 1152.5n 0
+ 1180n 0 1180.5n {itest} 1196n {itest} 1196.5n {-itest} 1212n {-itest} 1212.5n 0)

* off-leakage, 1 V across in both directions
xoff1 lin1 lbus1 lvg1 0 vdd 0 bootsw
xoff2 lin2 lbus2 lvg2 0 vdd 0 bootsw
vlin1 lin1 0 1.0
vlbus1 lbus1 0 0
vlin2 lin2 0 0
vlbus2 lbus2 0 1.0
clvg1 lvg1 0 40f
clvg2 lvg2 0 40f

.control
set num_threads=1
save vin bus vg trk vdd xdut.trkb xdut.top xdut.bot xdut.dis xdut.gp vlbus1#branch vlbus2#branch
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 b9
tran 50p 1230n
linearize
let step = 50e-12

* on-resistance from the pin to the largest bottom plate at each input level
let itest = 10e-6
let csample = 32*@c.xcdac.xc8_0.c1[capacitance] + 10e-15
let path = v(b8) - v(vin)
let main = v(bus) - v(vin)
let ron = vector(7)
let ronmain = vector(7)
let level = 0
while level < 7
  let iplus = floor((835e-9 + 60e-9*level)/step)
  let iminus = floor((851e-9 + 60e-9*level)/step)
  let ron[level] = (path[iplus] - path[iminus])/(2*itest)
  let ronmain[level] = (main[iplus] - main[iminus])/(2*itest)
  let level = level + 1
end
echo "levels -0.03 0 0.25 0.5 0.75 1.0 1.03 V"
print ron ronmain
let ron_kohm = vecmax(ron)/1000
let ron_main_kohm = vecmax(ronmain)/1000
let ronc_ns = vecmax(ron)*csample*1e9

* gate to channel of every device, worst over the run and worst with the input within 0 to 1 V,
* and the time for which any device exceeds vdd by more than 10 mV
let top = v(xdut.top)
let bot = v(xdut.bot)
let gp = v(xdut.gp)
let trkb = v(xdut.trkb)
let dis = v(xdut.dis)
let vg = v(vg)
let s_inv_p = max(abs(v(trk) - trkb), abs(v(trk) - v(vdd)))
let s_inv_n = max(abs(v(trk) - trkb), abs(v(trk) - 0))
let s_sw = max(abs(vg - v(vin)), abs(vg - v(bus)))
let s_bot_n = max(abs(trkb - bot), abs(trkb - 0))
let s_top_p = max(abs(vg - v(vdd)), abs(vg - top))
let s_dis_c = max(abs(v(vdd) - vg), abs(v(vdd) - dis))
let s_dis_n = max(abs(trkb - dis), abs(trkb - 0))
let s_in_n = max(abs(vg - v(vin)), abs(vg - bot))
let s_pass_p = max(abs(gp - vg), abs(gp - top))
let s_gp_hold = max(abs(vg - gp), abs(vg - v(vdd)))
let s_gp_kick = max(abs(trkb - gp), abs(trkb - bot))
let s_gp_on = max(abs(vg - gp), abs(vg - bot))
let s_array8 = max(abs(vg - v(bus)), abs(vg - v(b8)))
let s_array7 = max(abs(vg - v(bus)), abs(vg - v(b7)))
let s_array6 = max(abs(vg - v(bus)), abs(vg - v(b6)))
let s_array5 = max(abs(vg - v(bus)), abs(vg - v(b5)))
let s_array4 = max(abs(vg - v(bus)), abs(vg - v(b4)))
let s_array3 = max(abs(vg - v(bus)), abs(vg - v(b3)))
let s_array2 = max(abs(vg - v(bus)), abs(vg - v(b2)))
let s_array1 = max(abs(vg - v(bus)), abs(vg - v(b1)))
let s_array0 = max(abs(vg - v(bus)), abs(vg - v(b0)))
let s_array9 = max(abs(vg - v(bus)), abs(vg - v(b9)))
let worst = s_inv_p
let worst = max(worst, s_inv_n)
let worst = max(worst, s_sw)
let worst = max(worst, s_bot_n)
let worst = max(worst, s_top_p)
let worst = max(worst, s_dis_c)
let worst = max(worst, s_dis_n)
let worst = max(worst, s_in_n)
let worst = max(worst, s_pass_p)
let worst = max(worst, s_gp_hold)
let worst = max(worst, s_gp_kick)
let worst = max(worst, s_gp_on)
let worst = max(worst, s_array8)
let worst = max(worst, s_array7)
let worst = max(worst, s_array6)
let worst = max(worst, s_array5)
let worst = max(worst, s_array4)
let worst = max(worst, s_array3)
let worst = max(worst, s_array2)
let worst = max(worst, s_array1)
let worst = max(worst, s_array0)
let worst = max(worst, s_array9)
let inrange = floor(755e-9/step)
let vgc_max_v = vecmax(worst[0,inrange])
let vgc_wide_v = vecmax(worst)
let vdd_v = v(vdd)[0]
let over = worst[0,inrange] gt (vdd_v + 0.01)
let vgc_over_ns = mean(over)*length(over)*step*1e9
let m = vecmax(s_inv_p[0,inrange])
echo "inv_p $&m"
let m = vecmax(s_inv_n[0,inrange])
echo "inv_n $&m"
let m = vecmax(s_sw[0,inrange])
echo "sw $&m"
let m = vecmax(s_bot_n[0,inrange])
echo "bot_n $&m"
let m = vecmax(s_top_p[0,inrange])
echo "top_p $&m"
let m = vecmax(s_dis_c[0,inrange])
echo "dis_c $&m"
let m = vecmax(s_dis_n[0,inrange])
echo "dis_n $&m"
let m = vecmax(s_in_n[0,inrange])
echo "in_n $&m"
let m = vecmax(s_pass_p[0,inrange])
echo "pass_p $&m"
let m = vecmax(s_gp_hold[0,inrange])
echo "gp_hold $&m"
let m = vecmax(s_gp_kick[0,inrange])
echo "gp_kick $&m"
let m = vecmax(s_gp_on[0,inrange])
echo "gp_on $&m"
let m = vecmax(s_array8[0,inrange])
echo "array8 $&m"
let m = vecmax(s_array7[0,inrange])
echo "array7 $&m"
let m = vecmax(s_array6[0,inrange])
echo "array6 $&m"
let m = vecmax(s_array5[0,inrange])
echo "array5 $&m"
let m = vecmax(s_array4[0,inrange])
echo "array4 $&m"
let m = vecmax(s_array3[0,inrange])
echo "array3 $&m"
let m = vecmax(s_array2[0,inrange])
echo "array2 $&m"
let m = vecmax(s_array1[0,inrange])
echo "array1 $&m"
let m = vecmax(s_array0[0,inrange])
echo "array0 $&m"
let m = vecmax(s_array9[0,inrange])
echo "array9 $&m"

* off-leakage with 1 V across, both directions
let ileak = max(abs(i(vlbus1)), abs(i(vlbus2)))
let leak_pa = mean(ileak[floor(1200e-9/step),floor(1229e-9/step)])*1e12

echo "ronc_ns = $&ronc_ns"
echo "ron_kohm = $&ron_kohm"
echo "ron_main_kohm = $&ron_main_kohm"
echo "vgc_max_v = $&vgc_max_v"
echo "vgc_wide_v = $&vgc_wide_v"
echo "vgc_over_ns = $&vgc_over_ns"
echo "vdd_v = $&vdd_v"
echo "leak_pa = $&leak_pa"
quit
.endc

.end
