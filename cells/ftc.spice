* Facilitate, trigger and compare

.subckt ftc vdd vss pulse pulse_n fac_in trig_in fac vleft vright pb_fac nb_leak

* FACILITATION
xcfac fac vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, with the 12.5 pA leak the window closes 65 to 76 ms after the pulse
xfleak fac pb_fac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the pb_fac reference, 12.5 pA
xdischarge fac pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long and weak, so the clamp holds fac against it, and its off leakage is far below the leak

* DISCHARGE CLAMP
* While the pulse lasts, a pFET and an nFET diode hold fac about 1.6 V below VDD rather than at VSS.
* Discharged to VSS, fac would need 0.36 V more to recover at 1.98 V than at 1.62 V, and the window would stretch by 40%.
* The switch sits at the fac end, so the diodes' capacitance does not follow fac as it leaks up.
xclampp clamp_mid clamp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ wide and short, so the drop moves little with the discharge current
xclampn clamp_mid clamp_mid clamp_low vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as xclampp
xclampon clamp_low pulse fac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate below source between pulses, so it adds no leakage

* WINDOW END
* A weak copy of the switches watches fac. Once it carries less than one leak unit, the snap node falls and a
* strong pFET pulls fac to VDD, so the window closes at once instead of over the 20 ms that the switches need
* to turn off along the slow ramp.
xsense snap fac vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high threshold and long, trips about 4 ms after the switches stop charging vright within 0.1 ms
xsenseload snap nb_leak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the nb_leak reference, 39 pA
xsnapreset snap pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds xsnap off while the pulse discharges fac
xsnap fac snap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high threshold, off leakage far below the fac leak

* RIGHTWARD DIRECTION
xrfac right_mid fac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ charges vright to within 0.2 V of VDD in 0.1 ms while the window is open
xrtrig vright trig_in right_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ high threshold, it alone blocks while this pixel is facilitated
xcright vright vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, with the 39 pA leak the output holds for 16 to 18 ms
xrleak vright nb_leak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the nb_leak reference, 39 pA

* LEFTWARD DIRECTION
xlfac left_mid fac_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xrfac
xltrig vleft pulse_n left_mid vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xrtrig, for the right neighbour's facilitation
xcleft vleft vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xcright
xlleak vleft nb_leak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrleak

.ends
