Mismatch: one core stays silent in 20 ms of 10% 120 Hz flicker
* The stage never trips in the flicker, so its threshold current is read at a strong edge at 20 ms, after the
* counted window. Pulses and the peak rectified current are taken from the 20 ms before that edge only.
.param polarity=0 ibg=1n vout=0.9
.param cross=1 ramp=1m flicker=0.1 ripple=1e3 read=20m length=26m tmax=20u tprint=10u
.include include/pixel_bench.spice
.include include/core.spice
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out core
.include include/threshold_read.spice
.include include/margin_pulses.spice
.end
