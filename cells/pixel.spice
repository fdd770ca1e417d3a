* PIPDIR core

.subckt pixel vdd vss pd fac_out trig_out fac_in trig_in iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out

* SIGNAL CHAIN
* Both feedback loops are closed here, by the nets vfb and vo, so that their benches can break them at a gate.
* This is the drawn core, so it holds no ideal element. The mismatch benches add the estimated wire loads
* (benches/include/core.spice).
xpr vdd vss pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd vss vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
xthr vdd vss vdif pulse trig_out pb_thr nb_hold threshold
xftc vdd vss pulse trig_out fac_in trig_in fac_out vleft vright pb_fac nb_leak nb_out ftc
xota vdd vss vright vleft iout nb_out output_ota

.ends
