Output current of one pixel's FTC and output OTA after a trigger at 10 ms transit
.param direction=1 vout=0.9
.include include/ftc_bench.spice

* TIMING
* The output is read 1 to 2 ms after the trigger, once the column line has settled and while the
* direction node is still far above the level where the amplifier starts to lose its tail current.
* The idle current is read before either pulse, with both direction nodes at VSS.
.csparam trigger_end={max(own, other) + width}
.csparam idle_stop={min(own, other)}
.csparam supply={vdd}
.csparam sign={direction}

.control
set wr_singlescale
set wr_vecnames
save v.xsense.vsense#branch v(vright) v(vleft)
tran 2u 17.5m 0 20u
wrdata tran.txt i(v.xsense.vsense) v(vright) v(vleft)
echo "trigger_end $&trigger_end" > meta.txt
echo "idle_stop $&idle_stop" >> meta.txt
echo "supply $&supply" >> meta.txt
echo "sign $&sign" >> meta.txt
rusage time
.endc
.end
