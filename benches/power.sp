Mean power of one core with its own bias references at 100 pA steady light
.param polarity=0 ibg=100p vout=0.9
.param cross=1 ramp=1m flicker=0 ripple=1e3
.include include/pixel_bench.spice
.include ../cells/pixel.spice
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel

.csparam window_start=5m
.csparam window_stop=20m

.control
set wr_singlescale
set wr_vecnames
save v(xsupply.dc) v.xsupply.vdc#branch
tran 10u 20m 0 50u
let energy = integ(-v(xsupply.dc)*i(v.xsupply.vdc))
linearize energy
wrdata tran.txt energy
echo "window_start $&window_start" > meta.txt
echo "window_stop $&window_stop" >> meta.txt
rusage time
.endc
.end
