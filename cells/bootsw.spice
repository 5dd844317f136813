* Bootstrapped input switch
.subckt bootsw vin bus vg trk vdd vss

* trk inverter
xinv_p trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_n trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trkb load
* The gate area on trkb slows its edges against the inverter's own gate-drain coupling, which lifted
* trkb 30 to 57 mV above vdd when trk rose and let the kick's drain couple it up when trk fell.
xtrkb_c vss trkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch
xsw vin vg bus vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 1.8k at ss with the array switch, 12 pA off at ff

* boost capacitor, top plate on the boosted side
xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.9 of vdd across vg at slow and 1.3 V, with the extracted vg, its cascodes and the array switches

* charge the capacitor while off
xbot_n bot trkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtop_p vdd vg top top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* discharge vg through a cascode that takes the boosted voltage
* The cascode is ten times the strength of the switch below it, so dis stays near vdd less a threshold
* while vg falls from its boosted level and neither device sees much more than vdd.
xdis_c1 vg vdd dis vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vth, so dis sits high at ss
xdis_c2 vg vdd dis vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdis_c3 vg vdd dis vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdis_n dis trkb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three times the first width, so vg moves less when the bottom plates move

* lift the capacitor onto the input while on
xin_n vin vg bot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpass_p vg gp top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow vg rise, so the array's bottom plates follow from a rail

* gate of the pass device, at vdd while off and on the bottom plate while on
* The kick is a p-device with its gate on trkb, so the bottom plate dipping below ground at the start
* of tracking puts no gate at vdd against it.
* The hold device pulls gp to top rather than vdd, so gp following the bottom plate below ground at the
* start of tracking puts no more than the capacitor's own voltage across it.
xgp_hold gp vg top top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the kick wins at ss
xgp_kick gp trkb bot gp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgp_on gp vg bot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low vth, so gp stays driven while vg falls
.ends bootsw
