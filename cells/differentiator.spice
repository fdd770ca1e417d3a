* Bipolar nonlinear differentiator

.subckt differentiator vdd vss vpr vdif vo vg pb_diff nb_diff nb_rect

* OTA
xtail tail pb_diff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit of the pb_diff reference, 0.5 nA into xslew, about 1.7 V/ms
xinp mirror vpr tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide pair keeps the tail saturated up to vpr = 0.9 V at ss_cold
xinn vo vc tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xinp, its offset only shifts vc
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long enough for a gain near 100
xloadout vo mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xload
xslew vo vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF puts the crossover near 3.5 kHz, far below the OTA mirror pole

* TOP PLATE DRIVE
* The follower always carries the standing current of xsink, so the loop has no dead zone and its pole stays
* far above the crossover whatever the capacitor current.
xfollow vdd vg vc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ low threshold leaves vo headroom at vc = 0.9 V, ss_cold
xsink vc nb_diff vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.3 nA, more than the steepest falling edge needs

* DIFFERENTIATING CAPACITOR
* The capacitor current is read at the top plate (vb), which sits on the rectifier outside the loop.
* nb_rect holds xfall's gate two gate-source drops above vss, so xrise and xfall share a standing current of about
* 5 pA. A smaller one widens the swing of vb before either side reaches the threshold current, and so the latency.
xcap vb vc sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, a 20 pA threshold at 21 V/s on vpr

* RECTIFIER
xrise vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ takes the rising-edge current, small gates keep the parasitic on vb low
xfold vsum vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ folds the rising-edge current into the falling-edge path, 1:1
xfall vsum nb_rect vb vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ common gate, supplies the falling-edge current
xsum vsum vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries both signs, small gates keep this node fast at the threshold current

* OUTPUT
xcopy vdif vsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1:1 copy of the absolute current
xdif vdif vdif vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same size as xmirror in the threshold stage

.ends
