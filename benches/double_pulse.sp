Double pulse of the classic detector, its removal by the hold-off, and the merged pulse of PIPDIR's own front end, fast falling 74% edge at 1 nA
* 26 ms transit: the onset of the classic double pulse at tt, found by the transit scan (make double-pulse-scan).
.param transit=26m
.param ibg=1n polarity=-1 cross=40m stop=75m
.param ramp={transit/10}

.include include/supply.spice
.include include/light.spice
.include include/bias_currents.spice
.include include/classic.spice

* SUPPLY AND BIAS
xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias

* CLASSIC FRONT END
xlight_classic pd_classic 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp}
xclassic vdd 0 pd_classic vdif_classic pb_pr pb_thr classic
cvdif_classic vdif_classic 0 10f $ estimated wire load, runs to both threshold stages

* CLASSIC THRESHOLD STAGE
* The product's own amplifier and inverters, without the hold-off.
xclassic_stage vdd 0 vdif_classic hit hit_n pb_thr threshold_core
chit hit 0 15f $ estimated load of the FTC discharge switch and wire
chit_n hit_n 0 30f $ estimated load of the FTC charge switches and the trig_out wire

* PRODUCT THRESHOLD STAGE
xthr vdd 0 vdif_classic pulse pulse_n pb_thr nb_hold threshold
cpulse pulse 0 15f $ estimated load of the FTC discharge switch and wire
cpulse_n pulse_n 0 30f $ estimated load of the FTC charge switches and the trig_out wire

* PIPDIR FRONT END
* The same light on a photodiode of its own, read by a stage without hold-off, so that its merged pulse shows whole.
xlight pd 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp}
xpr vdd 0 pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd 0 vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
cvb xdiff.vb 0 10f $ estimated wire load of the rectifier node
xmerged_stage vdd 0 vdif merged merged_n pb_thr threshold_core
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 5f $ estimated wire load
cmerged merged 0 15f $ estimated load of the FTC discharge switch and wire
cmerged_n merged_n 0 30f $ estimated load of the FTC charge switches and the trig_out wire

.csparam cross={cross}
.csparam transit={transit}
.csparam stop={stop}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(pulse) v(xthr.free) v(merged) v(vdif_classic) v(xclassic.vpr) v(vdif) v(vpr)
tran 10u $&stop 0 10u
linearize v(hit) v(pulse) v(xthr.free) v(merged) v(vdif_classic) v(xclassic.vpr) v(vdif) v(vpr)
wrdata tran.txt v(hit) v(pulse) v(xthr.free) v(merged) v(vdif_classic) v(xclassic.vpr) v(vdif) v(vpr)
echo "cross $&cross" > meta.txt
echo "supply $&supply" >> meta.txt
echo "transit $&transit" >> meta.txt
rusage time
.endc
.end
