* Pulses and detection margin of the single-core mismatch bench
* It probes devices inside the core, so it runs on the schematic core.
* The deck sets {length}, the longest step {tmax}, the step of the written data {tprint}, the edge's crossing {cross}
* and the read edge {read}.

.csparam stop={length}
.csparam supply={vdd}
.csparam most={tmax}
.csparam tstep={tprint}
.csparam edge={cross}
.csparam read={read}

.control
set wr_singlescale
set wr_vecnames
save v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) v.xsense.vsense#branch v(xpixel.xthr.xcore.amp)

* RECTIFIED AND THRESHOLD CURRENTS
* The threshold source (xsource) carries the threshold current only while the amplifier is tripped, so the
* post reads it where amp is lowest after the read edge.
save @m.xpixel.xdiff.xdif.msky130_fd_pr__nfet_01v8[id] @m.xpixel.xthr.xcore.xsource.msky130_fd_pr__pfet_01v8[id]
tran $&tstep $&stop 0 $&most
let charge = integ(i(v.xsense.vsense))
let rectified = @m.xpixel.xdiff.xdif.msky130_fd_pr__nfet_01v8[id]
let source = @m.xpixel.xthr.xcore.xsource.msky130_fd_pr__pfet_01v8[id]
linearize v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) charge v(xpixel.xthr.xcore.amp) rectified source
wrdata tran.txt v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr) charge v(xpixel.xthr.xcore.amp) rectified source
echo "supply $&supply" > meta.txt
echo "edge $&edge" >> meta.txt
echo "read $&read" >> meta.txt
rusage time
.endc
