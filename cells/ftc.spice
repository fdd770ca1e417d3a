* Facilitate, trigger and compare

.subckt ftc vdd vss pulse pulse_n fac_in trig_in fac vleft vright pb_fac nb_leak nb_out

* FACILITATION
xcfac fac vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, with the 12 pA leak the window closes 62 to 79 ms after the pulse
xfleak fac pb_fac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the pb_fac reference, 12 pA
xdischarge fac pulse discharge_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, so its off leakage is far below the leak
xlimit discharge_mid nb_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three units of the nb_out reference, 30 nA, so fac reaches the clamp within 80 us at high cap

* DISCHARGE CLAMP
* While the pulse lasts, a pFET and an nFET diode hold fac about 1.5 V below VDD rather than at VSS, so the
* window ends at a fixed VDD - fac. xlimit sets the diodes' current, so the drop does not follow VDD.
* xclampn is drawn in its own p-well over deep n-well, tied to its source, because body effect at 1.98 V would
* lengthen the window.
* The switch sits at the fac end, so the diodes' capacitance does not follow fac as it leaks up.
xclampp clamp_mid clamp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=4 as=0.18 ad=0.18 ps=1.84 pd=1.84 $ long, so at 30 nA the pair's drop falls with temperature as the threshold of xsense does
xclampn clamp_mid clamp_mid clamp_low clamp_low sky130_fd_pr__nfet_01v8 w=0.63 l=4 as=0.18 ad=0.18 ps=1.84 pd=1.84 $ as xclampp
xclampon clamp_low pulse fac vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ gate below source between pulses, so it adds no leakage

* WINDOW END
* A weak copy of the switches watches fac. Once it carries less than one leak unit, the snap node falls and a
* strong pFET pulls fac to VDD, so the window closes at once instead of over the 20 ms that the switches need
* to turn off along the slow ramp.
xsense snap fac vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high threshold and long, trips up to 4 ms after the switches stop charging vright within 0.1 ms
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
