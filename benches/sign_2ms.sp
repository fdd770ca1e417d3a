Correct sign at 2 ms transit under supply ripple
.param direction=1 polarity=1 ibg=1n vout=0.9
.param transit=2m first=5m bar=1e3 flicker=0 rise=0 length=0
.param ripple={(direction > 0 ? first + transit : first) - 1m}
.include include/row_bench.spice
.end
