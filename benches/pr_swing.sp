Photoreceptor swing on a 74% edge with a 0.2 ms ramp
.param ibg=100p polarity=1
.param ramp=0.2m cross=20m

.include include/supply.spice
.include include/light.spice
.include include/bias_currents.spice

* CIRCUIT
xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xlight pd 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp}
xpr vdd 0 pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd 0 vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
cvb xdiff.vb 0 10f $ estimated wire load of the rectifier node
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 10f $ estimated wire load, runs to the threshold stage

* The run ends 20 ms after the ramp, when the recovery slope is far below 10 V/s.
.csparam cross={cross}
.csparam ramp={ramp}
.csparam polarity={polarity}
.csparam stop={cross + ramp / 2 + 20m}

.control
set wr_singlescale
set wr_vecnames
save v(vpr)
tran 10u $&stop 0 10u
linearize v(vpr)
wrdata tran.txt v(vpr)
echo "cross $&cross" > meta.txt
echo "ramp $&ramp" >> meta.txt
echo "polarity $&polarity" >> meta.txt
rusage time
.endc
.end
