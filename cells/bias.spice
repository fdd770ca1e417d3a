* PIPDIR bias references

.subckt bias vdd vss pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out

* PFET LINES
xpr pb_pr pb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ten units of the photoreceptor load, 1:10
xthr pb_thr pb_thr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 m=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ten units of the threshold source, 1:10
xfac pb_fac pb_fac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ten units of the facilitation leak, 1:10
xdiffref pb_diff pb_diff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ten units of the differentiator tail, 1:10

* NFET LINES
xcas nb_cas nb_cas vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ sets 110 pA in each adaptation tail and about 3 UT under the cascode
xdiff nb_diff nb_diff vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the follower sink
* The rectifier line is a replica of xfall on xrise, six times as wide, so they share a sixth of the reference.
xrectfall nb_rect nb_rect rect_mid vss sky130_fd_pr__nfet_01v8 w=6 l=4 m=10 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ ten replicas of xfall
xrectrise rect_mid rect_mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 m=10 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ ten replicas of xrise
xhold nb_hold nb_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ten units of the hold-off leak, 1:10
xleak nb_leak nb_leak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ten units of the direction leak, 1:10
xout nb_out nb_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit of the output tail, 1:10

* DECOUPLING
* Every pFET line returns to VDD and every nFET line to VSS, so a gate follows its own rail under ripple.
xcpr pb_pr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcthr pb_thr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfac pb_fac vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdiffref pb_diff vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccas nb_cas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdiff nb_diff vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrect nb_rect vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xchold nb_hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcleak nb_leak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcout nb_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
