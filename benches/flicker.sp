Flicker: one core in 20 ms of 10% 120 Hz flicker under supply ripple
* The three cores of a row see the same light, so one core stands for each. Its neighbour inputs are held at VDD,
* where a quiet neighbour holds them.
.param polarity=0 ibg=1n vout=0.9
.param cross=1 ramp=1m flicker=0.1 ripple=10u length=20.01m tmax=20u tprint=10u
.include include/pixel_bench.spice
.include ../cells/pixel.spice
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel
.include include/pixel_pulses.spice
.end
