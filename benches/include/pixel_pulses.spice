* Pulses, differentiator output and output current of the single-core bench
* The deck sets {length}, the longest step {tmax}, the step of the written data {tprint} and the edge's crossing {cross}.

.csparam stop={length}
.csparam supply={vdd}
.csparam most={tmax}
.csparam tstep={tprint}
.csparam edge={cross}

.control
set wr_singlescale
set wr_vecnames
save v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) v.xsense.vsense#branch
tran $&tstep $&stop 0 $&most
let charge = integ(i(v.xsense.vsense))
linearize v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) charge
wrdata tran.txt v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) charge
echo "supply $&supply" > meta.txt
echo "edge $&edge" >> meta.txt
rusage time
.endc
