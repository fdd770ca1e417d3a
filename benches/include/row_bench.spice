* Row of three cores under a moving edge
* For {direction} = 1 the edge crosses A, B and C in that order, {transit} apart and the first at {first}; for -1 it crosses C, B and A.
* Each output is held by its own sense amplifier. The deck sets every parameter named here.

.include supply.spice
.include light.spice
.include bias_currents.spice
.include sense.spice
.include ../../cells/pixel.spice
.include ../../cells/row.spice

.param ramp={transit/10}
.param cross_a={direction > 0 ? first : first + 2*transit}
.param cross_b={first + transit}
.param cross_c={direction > 0 ? first + 2*transit : first}

xsupply vdd 0 supply start={ripple} volts={vdd} rise={rise}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents start={rise > 0 ? 0 : 1} rise={max(rise, 1u)}
xrow vdd 0 pd_a pd_b pd_c iout_a iout_b iout_c pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out row

xlight_a pd_a 0 light ibg={ibg} polarity={polarity} cross={cross_a} back={cross_a + bar} ramp={ramp} flicker={flicker}
xlight_b pd_b 0 light ibg={ibg} polarity={polarity} cross={cross_b} back={cross_b + bar} ramp={ramp} flicker={flicker}
xlight_c pd_c 0 light ibg={ibg} polarity={polarity} cross={cross_c} back={cross_c + bar} ramp={ramp} flicker={flicker}

xsense_a iout_a 0 sense vout={vout}
xsense_b iout_b 0 sense vout={vout}
xsense_c iout_c 0 sense vout={vout}

* TIMING
* The sign is judged from 1 to 5 ms after the later ramp of B and C ends.
.param settle={(direction > 0 ? cross_c : cross_b) + ramp/2}
.csparam window_start={settle + 1m}
.csparam window_stop={settle + 5m}
.csparam stop={max(length, bar < 1 ? max(cross_a, cross_c) + bar + 15m : settle + 5.01m)}
.csparam step={min(transit/500, 10u)}
.csparam most={min(transit/50, 20u)}
.csparam edge_a={cross_a}
.csparam edge_b={cross_b}
.csparam edge_c={cross_c}
.csparam back_delay={bar}
.csparam supply={vdd}
.csparam sign={direction}

.control
set wr_singlescale
set wr_vecnames
save v(xrow.xa.pulse) v(xrow.xb.pulse) v(xrow.xc.pulse) v(xrow.fac_a) v(xrow.fac_b) v(xrow.fac_c)
save v(xrow.xb.vright) v(xrow.xb.vleft) v(xrow.xb.vpr) v(xrow.xb.vdif)
save v.xsense_a.vsense#branch v.xsense_b.vsense#branch v.xsense_c.vsense#branch
save @b.xlight_a.bph[i] @b.xlight_b.bph[i] @b.xlight_c.bph[i]
tran $&step $&stop 0 $&most
let charge_a = integ(i(v.xsense_a.vsense))
let charge_b = integ(i(v.xsense_b.vsense))
let charge_c = integ(i(v.xsense_c.vsense))
linearize v(xrow.xa.pulse) v(xrow.xb.pulse) v(xrow.xc.pulse) v(xrow.fac_a) v(xrow.fac_b) v(xrow.fac_c) v(xrow.xb.vright) v(xrow.xb.vleft) v(xrow.xb.vpr) v(xrow.xb.vdif) i(v.xsense_a.vsense) i(v.xsense_b.vsense) i(v.xsense_c.vsense) charge_a charge_b charge_c @b.xlight_a.bph[i] @b.xlight_b.bph[i] @b.xlight_c.bph[i]
wrdata tran.txt v(xrow.xa.pulse) v(xrow.xb.pulse) v(xrow.xc.pulse) v(xrow.fac_a) v(xrow.fac_b) v(xrow.fac_c) v(xrow.xb.vright) v(xrow.xb.vleft) v(xrow.xb.vpr) v(xrow.xb.vdif) i(v.xsense_a.vsense) i(v.xsense_b.vsense) i(v.xsense_c.vsense) charge_a charge_b charge_c @b.xlight_a.bph[i] @b.xlight_b.bph[i] @b.xlight_c.bph[i]
echo "window_start $&window_start" > meta.txt
echo "window_stop $&window_stop" >> meta.txt
echo "edge_a $&edge_a" >> meta.txt
echo "edge_b $&edge_b" >> meta.txt
echo "edge_c $&edge_c" >> meta.txt
echo "back_delay $&back_delay" >> meta.txt
echo "supply $&supply" >> meta.txt
echo "sign $&sign" >> meta.txt
rusage time
.endc
