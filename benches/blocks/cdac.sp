* Main DAC half: bottom-plate settling, break-before-make and the LSB sub-array weight

.options method=gear reltol=1e-4

* supplies, reference and common mode through 10 ohm
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 10

* input at 0.8 V through 100 ohm
vinsrc vin_src 0 0.8
rin vin_src vin 100

* phases, 0.5 ns edges: track, sample at 100 ns, bottom plates to vcm at 225 ns
vtrk trk 0 pwl(0 {vdd} 162n {vdd} 162.5n 0)
vtrkdrv trk_drv 0 pwl(0 {vdd} 225n {vdd} 225.5n 0)
vhold hold 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)

* Capacitor 8 and the rest start on opposite rails from vcm, swap twice, return to vcm, then take the
* other rails and return. Capacitors 4 and 3 then step alone for the weight check.
vupa upa 0 pwl(0 0 300n 0 300.5n {vdd} 425n {vdd} 425.5n 0 550n 0 550.5n {vdd} 675n {vdd} 675.5n 0)
vdna dna 0 pwl(0 0 425n 0 425.5n {vdd} 550n {vdd} 550.5n 0 800n 0 800.5n {vdd} 925n {vdd} 925.5n 0)
vupb upb 0 pwl(0 0 425n 0 425.5n {vdd} 550n {vdd} 550.5n 0 800n 0 800.5n {vdd} 925n {vdd} 925.5n 0)
vdnb dnb 0 pwl(0 0 300n 0 300.5n {vdd} 425n {vdd} 425.5n 0 550n 0 550.5n {vdd} 675n {vdd} 675.5n 0)
vup4 up4 0 pwl(0 0 425n 0 425.5n {vdd} 550n {vdd} 550.5n 0 800n 0 800.5n {vdd} 925n {vdd} 925.5n 0
+ 1050n 0 1050.5n {vdd} 1175n {vdd} 1175.5n 0)
vdn4 dn4 0 pwl(0 0 300n 0 300.5n {vdd} 425n {vdd} 425.5n 0 550n 0 550.5n {vdd} 675n {vdd} 675.5n 0)
vup3 up3 0 pwl(0 0 425n 0 425.5n {vdd} 550n {vdd} 550.5n 0 800n 0 800.5n {vdd} 925n {vdd} 925.5n 0
+ 1300n 0 1300.5n {vdd})
vdn3 dn3 0 pwl(0 0 300n 0 300.5n {vdd} 425n {vdd} 425.5n 0 550n 0 550.5n {vdd} 675n {vdd} 675.5n 0)

* device under test with its switch, top-plate switches and the comparator and calibration DAC load
xboot vin bus vg trk vdd 0 bootsw
xdut top vref vcm 0 vdd vg bus trk_drv hold upb upa upb upb upb up4 up3 upb upb upb
+ dnb dna dnb dnb dnb dn4 dn3 dnb dnb dnb x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac
xs12 top top_n vcm hold vdd 0 vcm_switch
ctop top 0 20f
ctopn top_n 0 400f

.control
set num_threads=1
save top vref vcm b8 b7 b3 b0 x
+ @m.xdut.xbit8.xref.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbit8.xgnd.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbit8.xcmd.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xbit0.xref.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbit0.xgnd.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbit0.xcmd.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20p 1425n
linearize
let step = 20e-12
let time_axis = time

* settling of bottom plates 8, 7, 3 and 0 after each driver edge, to 0.49 mV of the rail or vcm
* Edges 0 to 3 end on a rail, edges 4 to 6 end on vcm (the first one from the sampled input).
let tol = 0.49e-3
let vref_v = v(vref)[0]
let vcm_v = v(vcm)[0]
let edges = vector(7)
let edges[0] = 300.5e-9
let edges[1] = 425.5e-9
let edges[2] = 550.5e-9
let edges[3] = 800.5e-9
let edges[4] = 225.5e-9
let edges[5] = 675.5e-9
let edges[6] = 925.5e-9
let spans = vector(7)*0 + 120e-9
let spans[4] = 74e-9
let settle = vector(7)*0
let edge = 0
while edge < 7
  let first = floor(edges[edge]/step)
  let last = first + floor(spans[edge]/step)
  let window = time_axis[first,last] - edges[edge]
  foreach plate 8 7 3 0
    let plate_v = v(b$plate)[first,last]
    let final = plate_v[length(plate_v)-1]
    let target = (abs(final - vref_v) lt 0.1)*vref_v + (abs(final - vcm_v) lt 0.1)*vcm_v
    let late = vecmax(window*(abs(plate_v - target) gt tol))
    let settle[edge] = max(settle[edge], late)
  end
  let edge = edge + 1
end
print settle
let settle_ns = vecmax(settle[0,3])*1e9
let settle_vcm_ns = vecmax(settle[4,6])*1e9
let tau_ns = settle_ns/ln(1.0/tol)

* final levels of the largest bottom plate against the rails and vcm
let b8 = v(b8)
let level_ref = b8[floor(420e-9/step)] - v(vref)[floor(420e-9/step)]
let level_gnd = b8[floor(545e-9/step)]
let level_vcm = b8[floor(795e-9/step)] - v(vcm)[floor(795e-9/step)]
print level_ref level_gnd level_vcm

* shoot-through from one supply to another through capacitors 8 and 0, the smaller current of two
* paths that conduct at once in series through the bottom plate (ngspice reports id without its sign,
* so the bottom plate against vcm sets the direction)
let b0 = v(b0)
let ref8 = abs(@m.xdut.xbit8.xref.msky130_fd_pr__pfet_01v8_lvt[id])
let gnd8 = abs(@m.xdut.xbit8.xgnd.msky130_fd_pr__nfet_01v8[id])
let cm8 = abs(@m.xdut.xbit8.xcmd.msky130_fd_pr__nfet_01v8_lvt[id])
let ref0 = abs(@m.xdut.xbit0.xref.msky130_fd_pr__pfet_01v8_lvt[id])
let gnd0 = abs(@m.xdut.xbit0.xgnd.msky130_fd_pr__nfet_01v8[id])
let cm0 = abs(@m.xdut.xbit0.xcmd.msky130_fd_pr__nfet_01v8_lvt[id])
let first = floor(250e-9/step)
let last = floor(1000e-9/step)
let shoot8 = max(max(min(ref8, gnd8), min(ref8, cm8)*(b8 gt vcm_v)), min(cm8, gnd8)*(b8 lt vcm_v))
let shoot0 = max(max(min(ref0, gnd0), min(ref0, cm0)*(b0 gt vcm_v)), min(cm0, gnd0)*(b0 lt vcm_v))
let shoot_ua = max(vecmax(shoot8[first,last]), vecmax(shoot0[first,last]))*1e6
let overlap = integ(shoot8)
let shoot_fc = (overlap[last] - overlap[first])*1e15/6

* LSB sub-array weight: capacitor 3 (8 Cu on x) against capacitor 4 (1 Cu on top)
let step4 = v(top)[floor(1170e-9/step)] - v(top)[floor(1045e-9/step)]
let step3 = v(top)[floor(1420e-9/step)] - v(top)[floor(1295e-9/step)]
let lsb_weight_err_pct = (16*(step3/8)/step4 - 1)*100
print step4 step3

echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"
echo "settle_vcm_ns = $&settle_vcm_ns"
echo "shoot_ua = $&shoot_ua"
echo "shoot_fc = $&shoot_fc"
echo "lsb_weight_err_pct = $&lsb_weight_err_pct"
quit
.endc

.end
