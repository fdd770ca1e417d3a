* Pulses and differentiator output of the single-core bench
* The deck sets {length}, the longest step {tmax}, the step of the written data {tprint} and the edge's crossing {cross}.

.csparam stop={length}
.csparam supply={vdd}
.csparam most={tmax}
.csparam tstep={tprint}
.csparam edge={cross}

.control
set wr_singlescale
set wr_vecnames
save v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
tran $&tstep $&stop 0 $&most
linearize v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
wrdata tran.txt v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
echo "supply $&supply" > meta.txt
echo "edge $&edge" >> meta.txt
rusage time
.endc
