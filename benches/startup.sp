Start-up: VDD ramps from 0 in 1 ms, a 10 ms transit edge reaches the first pixel 100 ms later
.param direction=1 polarity=1 ibg=100p vout=0.9
.param transit=10m first=101m bar=1e3 flicker=0 ripple=1e3 rise=1m length=0
.include include/row_bench.spice
.end
