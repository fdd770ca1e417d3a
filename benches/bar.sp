One pulse per edge: 74% bar at 2 ms transit, falling edge 20 ms after the rising edge
.param direction=1 polarity=1 ibg=1n vout=0.9
.param transit=2m first=5m bar=20m flicker=0 ripple=1e3 rise=0 length=0
.include include/row_bench.spice
.end
