* Comp1 decision time and kickback

.options method=gear reltol=1e-4
.param half={vdd/2}
.param vplate={vcm}
.param input=1m

* supply
vsupply vdd 0 {vdd}

* clock, 1 ns edges through the controller's source resistance
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk1 clk_src clk1 1k
rclk2 clk_src clk2 1k

* top plates at vcm +/- half the input through 1 Gohm, 37 unit MIMs each
vplus1 src_p1 0 {vplate+input/2}
vminus1 src_n1 0 {vplate-input/2}
rp1 src_p1 inp1 1g
rn1 src_n1 inn1 1g
xcp1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93
xcn1 inn1 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93

vplus2 src_p2 0 {vplate-input/2}
vminus2 src_n2 0 {vplate+input/2}
rp2 src_p2 inp2 1g
rn2 src_n2 inn2 1g
xcp2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93
xcn2 inn2 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93

* comparators, plus and minus the input
x1 inp1 inn1 clk1 outp1 outn1 vdd 0 comp1
x2 inp2 inn2 clk2 outp2 outn2 vdd 0 comp1

* controller inputs and wire
abridge [outp1 outn1 outp2 outn2] [dp1 dn1 dp2 dn2] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7} rise_delay=1p fall_delay=1p)
cwp1 outp1 0 3f
cwn1 outn1 0 3f
cwp2 outp2 0 3f
cwn2 outn2 0 3f

* output latches start against the decision
.ic v(outp1)=0 v(outn1)={vdd} v(outp2)={vdd} v(outn2)=0

* measurements
.meas tran delay_pos trig v(clk1) val={half} rise=1 targ v(outp1) val={half} rise=1
.meas tran delay_neg trig v(clk2) val={half} rise=1 targ v(outn2) val={half} rise=1
.meas tran delay_ns param='max(delay_pos,delay_neg)*1e9'
.meas tran p1_before find v(inp1) at=9n
.meas tran n1_before find v(inn1) at=9n
.meas tran p1_after find v(inp1) at=134n
.meas tran n1_after find v(inn1) at=134n
.meas tran p2_before find v(inp2) at=9n
.meas tran n2_before find v(inn2) at=9n
.meas tran p2_after find v(inp2) at=134n
.meas tran n2_after find v(inn2) at=134n
.meas tran kick_pos param='(p1_after-n1_after)-(p1_before-n1_before)'
.meas tran kick_neg param='(p2_after-n2_after)-(p2_before-n2_before)'
.meas tran kickback_mv param='max(abs(kick_pos),abs(kick_neg))*1e3'

.control
set num_threads=1
save clk1 clk2 inp1 inn1 inp2 inn2 outp1 outn1 outp2 outn2
tran 20p 140n
quit
.endc

.end
