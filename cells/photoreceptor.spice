* Adaptive logarithmic photoreceptor with capacitive-divider gain

.subckt photoreceptor vdd vss pd vpr vfb fb pb_pr nb_cas

* AMPLIFIER
xinput cascode pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long L narrows the corner spread of pd, small gate adds little to the photodiode
xcascode vpr nb_cas cascode vss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ holds xinput's drain near 2.7 UT, so vpr can fall to 0.19 V at ff_hot
xload vpr pb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit of the xpr reference, 90 pA, for 72 degrees at 26 pA

* FEEDBACK
xfeedback vdd fb pd vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ weak inversion up to 17 nA, lvt and long L give the smallest level spread

* DIVIDER
* Three units from vpr and six to vss set (C1+C2)/C1 to 3.0. The gates on the tap add about 40 fF, so vpr moves 3.2 times vfb.
xc1a vfb vpr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc1b vfb vpr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc1c vfb vpr sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2a vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2b vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2c vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2d vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2e vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2f vfb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ADAPTIVE ELEMENT
* In each pair a narrow sense device shares a tail with a wide follower, so it carries 0.4% of the tail times
* exp((vpr - vfb)/nUT) or its inverse. Together the pairs put a sinh of vpr - vfb into vfb, scaled by the nb_cas
* reference and not by the threshold voltage. A diode-connected element changes 800 times from ss_cold to ff_hot.
xrise_follower vdd vfb rise_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ lvt keeps rise_tail above 0.2 V at the bottom of the swing
xrise_sense rise_mirror vpr rise_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ W/L 1:240 to its follower, 0.45 pA with vpr at vfb
xrise_source rise_tail nb_cas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ 110 pA caps the current and sets how fast vfb charges at power-up
xrise_diode rise_mirror rise_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same size as xrise_copy, 1:1
xrise_copy vfb rise_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ returns the rising-edge current into vfb
xfall_follower vdd vpr fall_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ same as xrise_follower
xfall_sense vfb vfb fall_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as xrise_sense, draws the falling-edge current out of vfb
xfall_source fall_tail nb_cas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ same as xrise_source

.ends
