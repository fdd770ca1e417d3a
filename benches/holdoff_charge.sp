Supply charge of the threshold stage over one hold-off cycle
* A current into a copy of xdif stands for the differentiator: the rectifier's 11 pA at rest and one 0.3 ms hit of
* 200 pA at 1 ms. The stage drives the FTC of its own core, and the cycle ends when the stage re-arms.
.param rest=11p hit=200p

.include include/supply.spice
.include include/bias_currents.spice

* SUPPLY AND BIAS
xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias

* INPUT
iin vdd vdif pwl(0 {rest} 1m {rest} 1.005m {hit} 1.3m {hit} 1.305m {rest})
xdif vdif vdif 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xdif of the differentiator
cvdif vdif 0 10f $ estimated wire load

* STAGE AND LOAD
xthr vdd 0 vdif pulse trig pb_thr nb_hold threshold
xftc vdd 0 pulse trig vdd vdd fac vleft vright pb_fac nb_leak nb_out ftc
cpulse pulse 0 5f $ estimated wire load
ctrig trig 0 30f $ estimated wire load of trig_out to the left neighbour

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v.xsupply.vdc#branch v(pulse) v(xthr.armed)
tran 1u 20m 0 5u
let charge = integ(-v.xsupply.vdc#branch)
linearize charge v(pulse) v(xthr.armed)
wrdata tran.txt charge v(pulse) v(xthr.armed)
echo "supply $&supply" > meta.txt
rusage time
.endc
.end
