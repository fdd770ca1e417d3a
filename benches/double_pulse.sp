Double pulse of the classic threshold stage and its removal by the hold-off, fast falling 74% edge at 1 nA
.param ibg=1n polarity=-1 ramp=0.2m cross=40m stop=75m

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
cvpr vpr 0 5f $ estimated wire load
cvdif vdif 0 10f $ estimated wire load, runs to both threshold stages

* PRODUCT THRESHOLD STAGE
xthr vdd 0 vdif pulse pulse_n pb_thr nb_hold threshold
cpulse pulse 0 15f $ estimated load of the FTC discharge switch and wire
cpulse_n pulse_n 0 30f $ estimated load of the FTC charge switches and the trig_out wire

* CLASSIC THRESHOLD STAGE
* The product's own amplifier and inverters, without the hold-off.
xclassic vdd 0 vdif hit hit_n pb_thr threshold_core
chit hit 0 15f $ estimated load of the FTC discharge switch and wire
chit_n hit_n 0 30f $ estimated load of the FTC charge switches and the trig_out wire

.csparam cross={cross}
.csparam stop={stop}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(pulse) v(xthr.free) v(vdif) v(vpr)
tran 10u $&stop 0 10u
linearize v(hit) v(pulse) v(xthr.free) v(vdif) v(vpr)
wrdata tran.txt v(hit) v(pulse) v(xthr.free) v(vdif) v(vpr)
echo "cross $&cross" > meta.txt
echo "supply $&supply" >> meta.txt
rusage time
.endc
.end
