Photoreceptor loop gain at steady light, broken at the feedback gate
.param ibg=100p

.include include/supply.spice
.include include/light.spice
.include include/bias_currents.spice

* CIRCUIT
xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xlight pd 0 light ibg={ibg} polarity=0
xpr vdd 0 pd vpr vfb fb pb_pr nb_cas photoreceptor
xdiff vdd 0 vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
cvb xdiff.vb 0 10f $ estimated wire load of the rectifier node
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 10f $ estimated wire load, runs to the threshold stage

* LOOP BREAK
* The inductor closes the loop for DC and the capacitor injects the test signal at the feedback gate.
lbreak vfb fb 1e12
cinject fb inject 1
vinject inject 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(vfb) v(fb)
ac dec 40 1 100meg
wrdata ac.txt v(vfb) v(fb)
rusage time
.endc
.end
