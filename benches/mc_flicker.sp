Mismatch: one core stays silent in 20 ms of 10% 120 Hz flicker
.param polarity=0 ibg=1n vout=0.9
.param cross=1 ramp=1m flicker=0.1 ripple=1e3 length=20m tmax=20u tprint=10u
.include include/pixel_bench.spice
.include include/pixel_pulses.spice
.end
