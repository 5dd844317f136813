* Calibration DAC half: every code step of a full ramp, as charge into the top plate

.options method=gear reltol=1e-4

* supplies, reference and common mode through 10 ohm
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 10
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 10

* top plate held at vcm
vtop top 0 {vcm}

* charge into the top plate, integrated by the simulator on 1 fF (1 V is 1 fC)
fcharge 0 charge vtop 1
ccharge charge 0 1f
rcharge charge 0 1e15

* reset of node a at code 64, then code 0 at 40 ns and one code up every 40 ns to 127
vxrst xrst 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vcode6 code6 0 pwl(0 {vdd} 40n {vdd} 40.5n 0 2600n 0 2600.5n {vdd})
vcode5 code5 0 pulse(0 {vdd} 1320n 0.5n 0.5n 1279.5n 2560n)
vcode4 code4 0 pulse(0 {vdd} 680n 0.5n 0.5n 639.5n 1280n)
vcode3 code3 0 pulse(0 {vdd} 360n 0.5n 0.5n 319.5n 640n)
vcode2 code2 0 pulse(0 {vdd} 200n 0.5n 0.5n 159.5n 320n)
vcode1 code1 0 pulse(0 {vdd} 120n 0.5n 0.5n 79.5n 160n)
vcode0 code0 0 pulse(0 {vdd} 80n 0.5n 0.5n 39.5n 80n)

* device under test and a unit capacitor for the value of Cu
xdut top vref vcm 0 vdd xrst code6 code5 code4 code3 code2 code1 code0 caldac
xunit 0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save charge vref_src
tran 0.1n 5160n
linearize charge vref_src
let cu = @c.xunit.c1[capacitance]
let vref_v = v(vref_src)[0]
let sample = 0.1e-9

* charge of each step, 35 ns after its edge against 2 ns before
echo "caldac_step: measuring 127 steps"
let steps = vector(127)*0
let code = 1
while code < 128
  let edge = 40e-9 + code*40e-9
  let before = floor((edge - 2e-9)/sample + 0.5)
  let after = floor((edge + 35e-9)/sample + 0.5)
  let steps[code - 1] = (v(charge)[after] - v(charge)[before])*1e-15
  let code = code + 1
end

* steps in LSB of the top plate, 32 Cu/512 per volt of reference
let lsb = cu*vref_v/16
let steps_lsb = steps/lsb
let step_error_pct = (mean(steps_lsb)/0.125 - 1)*100
let step_min_lsb = vecmin(steps_lsb)
let step_max_lsb = vecmax(steps_lsb)

* count the steps that do not rise
let wrong_steps = 0
let code = 0
while code < 127
  if steps_lsb[code] le 0
    let wrong_steps = wrong_steps + 1
  end
  let code = code + 1
end

echo "step_error_pct = $&step_error_pct"
echo "wrong_steps = $&wrong_steps"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
quit
.endc

.end
