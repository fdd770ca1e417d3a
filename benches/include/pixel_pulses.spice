* Pulses and differentiator output of the single-core bench

.csparam stop={length}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
tran 10u $&stop 0 20u
linearize v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
wrdata tran.txt v(xpixel.pulse) v(xpixel.vdif) v(xpixel.vpr)
echo "supply $&supply" > meta.txt
.endc
