* Threshold stage with hold-off

* AMPLIFIER AND INVERTERS
* The classic stage on its own, which the product wraps with the hold-off.
.subckt threshold_core vdd vss vdif hit hit_n pb_thr
xsource amp pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit of the pb_thr reference, 17 pA threshold, 40 um2 for matching
xmirror amp vdif vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1:1 with xdif of the differentiator
xinp1 hit amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small gates, so amp slews fast just above the threshold
xinn1 hit amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xinp1, long enough to keep the crowbar current near 1 uA
xinp2 hit_n hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length, sharp edges
xinn2 hit_n hit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum length
.ends

.subckt threshold vdd vss vdif pulse pulse_n pb_thr nb_hold
xcore vdd vss vdif hit hit_n pb_thr threshold_core

* TRIGGER
* Both switches must conduct to fill the hold node: the stage is above threshold and armed.
xsethit hold_set hit_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high threshold, off leakage far below the hold leak while armed
xsetarm hold blank hold_set vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xsethit, blocks while blanked

* HOLD NODE
* The capacitor returns to VDD, so the node rises with the supply and the stage starts blanked.
xhold hold vdd sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF with the 30 pA leak gives about 9.5 ms down to the trip point
xleak hold nb_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the nb_hold reference, 30 pA

* TIMER
* free is the armed state and the pulse timer at once. A full hold node drains it through a 0.3 nA limit, which
* sets the pulse width, and the 34 pA load brings it back up once the hold node has leaked below the trip point.
* The drain must stay limited: a strong one empties free within one 40 us step, before the hold node is full.
xfree free vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the gates about 0.25 ms from VDD to the lower trip point
xsense free hold limit vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ hold-off trip point near 0.4 V
xlimit limit nb_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ten hold-leak units, 0.3 nA
xload free pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two threshold units, 34 pA

* SCHMITT TRIGGER
* About 0.6 V of hysteresis, far above the 50 mV ripple, so the slow ramps of free cross it once. The long xstn1
* keeps the crowbar current under 6 uA while free crawls up through the upper trip point for about 1 ms at the
* release. The pull-up side stays short, so blank follows VDD at power-up and the stage starts blanked.
xstp1 st_p free vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the nFETs, trips near 0.65 V falling
xstp2 blank free st_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the nFETs
xstn2 blank free st_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xstn1 st_n free vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, limits the crowbar current, its 27 fF gate is part of the timer
xstfn vdd blank st_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ feedback, trips near 1.25 V rising at 1.62 V
xstfp vss blank st_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ feedback
xarmp armed blank vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xarmn armed blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic

* PULSE GATE
* pulse_n is low while the hold node is full and the stage is still armed. Its trip point on hold, near 0.8 V,
* lies well above the hold-off's own, so the release can't fire a pulse.
xgp1 pulse_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xgp2 pulse_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xgn1 pulse_n hold gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice as wide, as it is stacked
xgn2 gate_mid armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xgn1
xoutp pulse pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the FTC switches
xoutn pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xoutp

.ends
