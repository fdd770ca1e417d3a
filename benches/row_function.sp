Row function: 74% edge at 10 ms transit, 1 nA background
.param direction=1 polarity=1 ibg=1n vout=0.9
.param transit=10m first=5m bar=1e3 flicker=0 ripple=1e3 rise=0 length=0
.include include/row_bench.spice
.end
