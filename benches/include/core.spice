* Schematic of the PIPDIR core with estimated wire loads, for the mismatch benches
* The specification judges the mismatch rows on the schematic. The drawn core (cells/pixel.spice) has no ideal
* element, so its wire loads live here.

.subckt core vdd vss pd fac_out trig_out fac_in trig_in iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out
xpr vdd vss pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiff vdd vss vpr vdif vo vo pb_diff nb_diff nb_rect differentiator
xthr vdd vss vdif pulse trig_out pb_thr nb_hold threshold
xftc vdd vss pulse trig_out fac_in trig_in fac_out vleft vright pb_fac nb_leak nb_out ftc
xota vdd vss vright vleft iout nb_out output_ota

* WIRES
cvpr vpr vss 5f $ estimated wire load
cvdif vdif vss 5f $ estimated wire load
cvb xdiff.vb vss 10f $ estimated wire load of the rectifier node
cpulse pulse vss 5f $ estimated wire load
ctrig trig_out vss 15f $ estimated wire load, runs to the left neighbour
cfac fac_out vss 15f $ estimated wire load, runs to the left neighbour
cleft vleft vss 3f $ estimated wire load
cright vright vss 3f $ estimated wire load
ciout iout vss 10f $ estimated wire load
.ends
