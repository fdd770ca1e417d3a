* Supply, bias references, light and output load of a single-core bench
* The deck places the core as xpixel, with its neighbour inputs idle and its output held at {vout}, and sets every
* parameter named here.

.include supply.spice
.include light.spice
.include bias_currents.spice
.include sense.spice

xsupply vdd 0 supply start={ripple} volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xlight pd 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp} flicker={flicker}
xsense iout 0 sense vout={vout}

ctrig trig 0 15f $ estimated wire load of the missing left neighbour
