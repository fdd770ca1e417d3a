Mismatch: one core fires on a 74% edge at 50 ms transit
* The threshold current is read at a strong edge at 30 ms, so that a sample which the 74% edge fails to trip
* still prints its margin. Pulses and the peak rectified current are taken before that edge.
.param polarity=1 ibg=1n vout=0.9
.param cross=10m ramp=5m flicker=0 ripple=1e3 read=30m length=40m tmax=20u tprint=10u
.include include/pixel_bench.spice
.include include/core.spice
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out core
.include include/threshold_read.spice
.include include/margin_pulses.spice
.end
