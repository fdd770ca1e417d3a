Mismatch: one core fires on a 74% edge at 50 ms transit
.param polarity=1 ibg=1n vout=0.9
.param cross=10m ramp=5m flicker=0 ripple=1e3 length=40m tmax=20u tprint=10u
.include include/pixel_bench.spice
.include include/pixel_pulses.spice
.end
