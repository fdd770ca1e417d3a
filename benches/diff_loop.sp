Differentiator loop gain at the threshold current, broken at the follower gate
* The linear ramp crosses ibg with a log slope of 220 per second. cdiff is xcap of the differentiator.
.param ramp={1.48/220} cross=10m
.param cdiff={0.97p}

.include include/supply.spice
.include include/light.spice
.include include/bias_currents.spice
.include ../cells/threshold.spice

* CIRCUIT
xsupply vdd 0 supply start=1 volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xlight pd 0 light ibg={ibg} polarity=0
xpr vdd 0 pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd 0 vpr vdif vo vg pb_diff nb_diff nb_rect differentiator
cvb xdiff.vb 0 10f $ estimated wire load of the rectifier node
* The threshold amplifier and inverters load vdif. At the threshold current the whole stage would sit at its trip
* point, where the hold-off latch leaves the operating point without a unique solution.
xthr vdd 0 vdif hit hit_n pb_thr threshold_core
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 5f $ estimated wire load
chit hit 0 5f $ estimated load of the hold-off set gate

* EDGE AT THE THRESHOLD SLOPE
* A second photoreceptor sees the ramp, so the loop circuit keeps its operating point at ibg.
xedgelight pdedge 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp}
xedgepr vdd 0 pdedge vpredge vfbedge vfbedge pb_pr nb_cas photoreceptor
cvpredge vpredge 0 20f $ estimated load of the OTA input and wire

* LOOP BREAK
* The inductor closes the loop for DC and the capacitor injects the test signal at the follower gate.
lbreak vo vg 1e9
cinject vg inject 1
vinject inject 0 dc 0 ac 1

* THRESHOLD CURRENT
* A ramp at the threshold slope drives the capacitor current through the follower and the rectifier.
* A DC source across the capacitor sets both to that current, taken from the second photoreceptor's slope.
iedge xdiff.vc xdiff.vb dc 0

.csparam cross={cross}
.csparam cdiff={cdiff}

.control
set wr_singlescale
set wr_vecnames
save v(vpredge) v(vo) v(vg)
tran 20u $&cross 0 20u
let rate = deriv(v(vpredge))
let current = cdiff * rate[length(rate) - 1]
set edge = $&current
alter iedge dc = $edge
ac dec 40 0.1 10meg
wrdata ac.txt v(vo) v(vg)
echo "current $edge" > meta.txt
rusage time
.endc
.end
