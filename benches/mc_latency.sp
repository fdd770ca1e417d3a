Mismatch: latency and width of one core's pulse on a 74% edge at 2 ms transit
* The ramp is a tenth of the transit, as in the row benches. A 5 us longest step keeps the pulse's timing
* well inside the 0.07 ms spread that the row allows, and the data are written every 1 us.
.param polarity=1 ibg=1n vout=0.9
.param cross=5m ramp=0.2m flicker=0 ripple=1e3 length=8m tmax=5u tprint=1u
.include include/pixel_bench.spice
.include include/core.spice
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out core
.include include/pixel_pulses.spice
.end
