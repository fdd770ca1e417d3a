* Three PIPDIR cores and their bias references

.subckt row vdd vss pd_a pd_b pd_c iout_a iout_b iout_c pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out

* BIAS
xbias vdd vss pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias

* PIXELS
* The rightmost core sees an idle neighbour: not facilitated and not pulsing.
xa vdd vss pd_a fac_a trig_a fac_b trig_b iout_a pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel
xb vdd vss pd_b fac_b trig_b fac_c trig_c iout_b pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel
xc vdd vss pd_c fac_c trig_c vdd vdd iout_c pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel

.ends
