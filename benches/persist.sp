Persistence of one pixel's output after a trigger at 10 ms transit
.param direction=1 vout=0.9
.include include/ftc_bench.spice

* TIMING
* The amplifier rings for about 0.2 ms while the direction node charges, so its held level is taken from
* 0.5 ms after the trigger on.
.csparam trigger={max(own, other)}
.csparam settled={max(own, other) + width + 0.5m}
.csparam sign={direction}

.control
set wr_singlescale
set wr_vecnames
save v.xsense.vsense#branch
tran 5u 60m 0 50u
wrdata tran.txt i(v.xsense.vsense)
echo "trigger $&trigger" > meta.txt
echo "settled $&settled" >> meta.txt
echo "sign $&sign" >> meta.txt
rusage time
.endc
.end
