* Main DAC half: LSB group weight at the carry of capacitor 4

.options method=gear reltol=1e-4

* supplies
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm 0 {vcm}
vbus bus 0 {vcm}

* input switches off, vcm joined, X released at 200 ns
vvg vg 0 0
vtrk trk 0 0
vxrst xrst 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* top plate: the converter's other load, held at vcm until 250 ns
* The hold switch is ideal, so the top plate starts each step from a known charge.
cload top 0 40f
shold top vcm hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16
vhold hold 0 pwl(0 1 250n 1 251n 0)

* capacitor 8 up at 400 ns for the LSB scale
vup8 up8 0 pwl(0 0 400n 0 401n {vdd})

* carry of capacitor 4: 4 up at 800 ns, then 4 down and the LSB group up at 1200 ns
vup4 up4 0 pwl(0 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0)
vup3 up3 0 pwl(0 0 1200n 0 1201n {vdd})
vup2 up2 0 pwl(0 0 1200n 0 1201n {vdd})
vup1 up1 0 pwl(0 0 1200n 0 1201n {vdd})
vup0 up0 0 pwl(0 0 1200n 0 1201n {vdd})
vup9 up9 0 pwl(0 0 1200n 0 1201n {vdd})
vup7 up7 0 0
vup6 up6 0 0
vup5 up5 0 0
vdn9 dn9 0 0
vdn8 dn8 0 0
vdn7 dn7 0 0
vdn6 dn6 0 0
vdn5 dn5 0 0
vdn4 dn4 0 0
vdn3 dn3 0 0
vdn2 dn2 0 0
vdn1 dn1 0 0
vdn0 dn0 0 0

xdut top vref vcm 0 vdd vg bus trk xrst up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac

.control
set num_threads=1
save top x
tran 0.2n 1600n

* top plate before and after each step, settled
meas tran top_before8 find v(top) at=390n
meas tran top_after8 find v(top) at=790n
meas tran top_before_carry find v(top) at=1190n
meas tran top_after_carry find v(top) at=1590n

* 1 LSB is capacitor 8's step over 256
let step8 = top_after8 - top_before8
let error_lsb = 256 * (top_after_carry - top_before_carry) / step8
echo "error_lsb = $&error_lsb"
quit
.endc

.end
