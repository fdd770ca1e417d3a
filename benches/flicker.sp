Flicker: 20 ms of 10% 120 Hz flicker under supply ripple
.param direction=1 polarity=0 ibg=1n vout=0.9
.param transit=1m first=1m bar=1e3 flicker=0.1 ripple=10u rise=0 length=20.2m
.include include/row_bench.spice
.end
