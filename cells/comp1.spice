* Comp1 StrongARM comparator
.subckt comp1 inp inn clk outp outn vdd vss

* clock inverters
* The tail (ckt) and the resets (ckr) have their own inverters so that a testbench can force them apart.
xckt_p ckt clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xckt_n ckt clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckr_p ckr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xckr_n ckr clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail
* lvt with a short channel, so its current spreads less over the corners (30 uA at tt)
xtail tail ckt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* wide for gm/Id near 11, with about 5 fF at each gate during reset
xinp xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinn xn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6

* integration capacitors
* about 45 fF a side in all, which sets the noise
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* regeneration pair
* l=0.5 raises the trip point of the integrating nodes
xcrossp latchp latchn xp vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossn latchn latchp xn vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchp latchp latchn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatchn latchn latchp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset
* Long resets on xp and xn keep gm*Ron near 3, so they add little noise while they overlap the tail.
xrstxp xp ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstxn xn ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstlp latchp ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstln latchn ckr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch buffers
* The regeneration nodes drive only these inverters. A NOR latch on latchp and latchn loaded them by its
* stored state, which gave the first decision after a long reset a memory of about 0.75 mV at slow.
xbufp_p latchpb latchp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp_n latchpb latchp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn_p latchnb latchn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn_n latchnb latchn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch
* A NAND latch on the inverted nodes, so that outp still falls when latchp rises
xnandp_pa outp latchnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandp_pb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandp_na nandp_mid latchnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandp_nb outp outn nandp_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandn_pa outn latchpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandn_pb outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnandn_na nandn_mid latchpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnandn_nb outn outp nandn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends comp1
