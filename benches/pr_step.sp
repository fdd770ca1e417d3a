Photoreceptor step response at 26 pA, a 5% photocurrent step up and back with 10 us edges
.param ibg=26p step=0.05 edge=10u
.param up=5m down=15m stop=25m
* The step moves vfb by under 2 mV, so the tolerances are tightened well below the overshoot being measured.
.option reltol=1e-6 vntol=1e-10 abstol=1e-17

.include include/supply.spice
.include include/light.spice
.include include/bias_currents.spice

* CIRCUIT
xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xlight pd 0 light ibg={ibg} polarity=0
istep pd 0 pwl(0 0 {up} 0 {up + edge} {ibg * step} {down} {ibg * step} {down + edge} 0)
xpr vdd 0 pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd 0 vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
cvb xdiff.vb 0 10f $ estimated wire load of the rectifier node
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 10f $ estimated wire load, runs to the threshold stage

.csparam up={up}
.csparam down={down}
.csparam stop={stop}

.control
set wr_singlescale
set wr_vecnames
save v(vfb) v(vpr)
tran 2u $&stop 0 2u
linearize v(vfb) v(vpr)
wrdata tran.txt v(vfb) v(vpr)
echo "up $&up" > meta.txt
echo "down $&down" >> meta.txt
rusage time
.endc
.end
