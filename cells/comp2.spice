* Comp2 calibration comparator
.subckt comp2 inp inn clk ooc en out vdd vss

* control inverters
* PMOS at l=0.35 leak about 1/6000 of what l=0.15 leaks at fast (1.8 pA against 10 nA at 70 C), so the disabled
* block draws under 1 nA.
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoocb_p oocb ooc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoocb_n oocb ooc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoocd_p oocd oocb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoocd_n oocd oocb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckb_p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xckb_n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckd_p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xckd_n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switched rail
* Only this switch sits between vdd and the bias and preamplifiers, so en low leaves no lvt leakage path.
xrail vdda enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6

* bias
* 2.5 uA into the diode at tt, and the tap (0.44 V at tt) resets the second preamplifier's inputs
xdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra pbias tap vss sky130_fd_pr__res_high_po w=0.69 l=331
xrb tap vss vss sky130_fd_pr__res_high_po w=0.69 l=382

* latch input level
* An lvt diode at the latch input current density holds the latch pair near threshold at every corner.
* The level stays near 0.6 V, low enough for the lvt reset switches to conduct at slow despite their body effect.
xlevel_p level pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_n level level vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first preamplifier
* Gain 4.7 at tt. The pair body is on vdd, which holds the input near 10 fF while disabled.
xtail1 source1 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.6 ps=56.6
xin1p d1p inp source1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xin1n d1n inn source1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
xr1p d1p vss vss sky130_fd_pr__res_high_po w=0.69 l=86
xr1n d1n vss vss sky130_fd_pr__res_high_po w=0.69 l=86
* xcd1 sets the bandwidth near 15 MHz at tt and limits the noise stored at the end of offset storage.
xcd1 d1p d1n sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* first offset storage
xc1p g2p d1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n g2n d1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1p g2p oocd tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1n g2n oocd tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second preamplifier
* l=1 keeps the drain current insensitive to the latch kickback, which reaches d2p and d2n through xc2p and xc2n.
xtail2 source2 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xin2p d2p g2p source2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xin2n d2n g2n source2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xr2p d2p vss vss sky130_fd_pr__res_high_po w=0.69 l=318
xr2n d2n vss vss sky130_fd_pr__res_high_po w=0.69 l=318

* second offset storage
xc2p g3p d2p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2n g3n d2n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xs2p g3p oocd level vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n g3n oocd level vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch
xltail ltail ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlinp xp g3p ltail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xlinn xn g3n ltail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcrossp qp qn xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn qn qp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchp qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchn qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstxp xp ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstxn xn ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstqp qp ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstqn qn ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch
* The NMOS driven by qp and qn sit next to vss, so their gate load does not depend on the stored state.
xnando_na nando_mid qp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnando_nb out outb nando_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnando_pa out qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnando_pb out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandb_na nandb_mid qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandb_nb outb out nandb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandb_pa outb qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandb_pb outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comp2
