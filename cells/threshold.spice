* Threshold stage with hold-off

* AMPLIFIER AND INVERTERS
* The classic stage on its own, which the product wraps with the hold-off.
.subckt threshold_core vdd vss vdif hit hit_n pb_thr
xsource amp pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit of the pb_thr reference, 26 pA threshold, 40 um2 for matching
xmirror amp vdif vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1:1 with xdif of the differentiator
xinp1 hit amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small gates, so amp slews fast just above the threshold
xinn1 hit amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xinp1, long enough to keep the crowbar current near 1 uA
xinp2 hit_n hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length, sharp edges
xinn2 hit_n hit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum length
.ends

.subckt threshold vdd vss vdif pulse pulse_n pb_thr nb_hold
xcore vdd vss vdif hit hit_n pb_thr threshold_core

* TRIGGER
* Every state lives on a capacitor node and no gate pair is bistable, because a latch stalled or flipped in
* simulation at 10 to 20 us steps.
xsetp1 set_n hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xsetp2 set_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xsetn1 set_n hit setx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xsetn2 setx armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic

* HOLD NODE
* A hit fills the hold node to VDD within microseconds and the leak empties it. The capacitor returns to VDD,
* so the node rises with the supply and the stage starts blanked.
xhold hold vdd sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.16 pF with the 30 pA leak gives about 9.5 ms down to the trip point
xswitch hold set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ high threshold keeps its leakage far below the leak
xleak hold nb_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one unit of the nb_hold reference, 30 pA

* RELEASE
* The current-source load lets free rise no faster than 5 V/ms, which averages out supply ripple on the hold node.
xsense free hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ trip point near 0.4 V
xsenseload free pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one threshold unit, 26 pA
xfreep1 free_n free vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ strong against xfreen1, trips between 0.85 and 1.4 V
xfreen1 free_n free vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak and long, also limits the current while free rises
xfreep2 free_b free_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xfreen2 free_b free_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic

* PULSE WIDTH
* The width node charges from the moment the hold node is filled and runs on to VDD once done trips, so the end of
* the pulse is a fast edge even under supply ripple. It empties only after free has risen past the pulse gate.
* Its capacitor returns to VDD, so done starts high at power-up.
xwidth width vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, done trips after about 0.15 ms
xwsource wcharge pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.27 nA
xwswitch width free wcharge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ on while blanked
xwfastsource wfastsource pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 0.5 nA, too little to fill the width node within one 20 us step
xwfast wfast free wfastsource vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ on while blanked
xwfast2 width done_n wfast vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ pulls width to VDD once done trips
xwreset width free_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ empties the width node once the hold-off ends
xdonep done_n width vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ small inverter, trips near 0.7 V
xdonen done_n width vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xdonep
xdone2p done done_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xdone2n done done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xarmedload armed pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one threshold unit, 26 pA
xarmedn armed width vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ trips near 0.4 V, ends the trigger well before done

* PULSE GATE
* pulse is high while the hold node is full and done has not tripped. The strong nFET on free gives that input
* a trip point near 0.5 V, at least 0.3 V below free_b's, so done falls only after free holds pulse low.
xgp1 gx free vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak series pair keeps the trip point for free low
xgp2 pulse done gx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xgp1
xgn1 pulse free vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ strong and low threshold
xgn2 pulse done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum size logic
xoutp pulse_n pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives trig_out to the left neighbour
xoutn pulse_n pulse vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xoutp

.ends
