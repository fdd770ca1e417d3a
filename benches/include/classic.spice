* Classic temporal edge detector of "Pulse-Based 2-D Motion Sensors" (Section III, Fig. 1), a bench reference only
* It drives the nFET diode at vdif, so that a threshold stage reads its current as it reads the differentiator's.

.subckt classic vdd vss pd vdif pb_pr pb_thr

* PHOTORECEPTOR AMPLIFIER
xinput vpr pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long and narrow, lifts pd so that vpr rests near 0.95 V; at w=0.42 the ss model bin fails its checks
xload vpr pb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit of the xpr reference, 90 pA
xfeedback vdd vfb pd vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xinput, another gate-source drop of headroom

* DIVIDER C1 AND C2
xc1 vpr vfb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ C1, 50 fF
xc2 vfb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ C2, four times C1, a transient gain near 4 with the capacitance of M1 across C1

* ADAPTIVE ELEMENT M1
* Two diodes in antiparallel pass almost nothing near zero and grow e-fold every 33 mV, so a large step
* recovers fast and a small one hardly adapts.
xadapt_fall vfb vfb vpr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 20 pA at 0.2 V, so vpr climbs back at 0.4 V/ms after a falling edge
xadapt_rise vpr vpr vfb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xadapt_fall, for rising edges

* OTA
xtail tail pb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit of the xpr reference, 90 pA
xinp mirror vpr tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pFET pair keeps the tail saturated with vpr up to 1 V
xinn vo vm tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xinp
xmload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long enough for a gain near 100
xmout vo mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xmload
xslew vo vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 45 fF with the follower gates, vo crosses the dead zone in about 0.25 ms

* COMPLEMENTARY FOLLOWERS
* Between the two conduction edges neither follower carries current, a dead zone of about 0.5 V on vo.
* The falling-edge current leaves through xoff into vdif, the rising-edge current enters through xon from M2.
xon rise vo vc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ conducts 26 pA from about 0.38 V above vc, which widens the dead zone
xoff vdif vo vc vc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ well at its source and low threshold, conducts 26 pA with vo only 0.13 V below vc

* DIVIDER C3 AND C4
* The capacitor current equals C4 times the slope of vpr. vc moves by (C3 + C4)/C3 times vpr.
xc3 vc vm sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ C3, four times C4, keeps vc above vdif on the deepest falling edge
xc4 vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ C4, 0.2 pF, 26 pA at 130 V/s on vpr
xtie vm vc vc vc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ off, in its own well, gives vm a DC path of femtoamperes to vc

* FALLING-SIDE REST
* A small standing current into vc holds vo at the conduction edge of xoff while the light is steady. Without it
* vo rests in the middle of the dead zone, and the catch-up at the start of a slow falling edge fired a pulse of its own.
xprime vc pb_thr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ high threshold on the pb_thr line, about 2 pA

* ADDED MIRROR M2 AND M3
xm2 rise rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M2, diode of the rising-edge current
xm3 vdif rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M3, 1:1, folds it into the falling-edge path

* OUTPUT M4
xm4 vdif vdif vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ M4, same size as xdif of the differentiator and xmirror of the threshold stage

.ends
