* One core with its own bias references
* Its neighbour inputs are idle and its output is held at {vout}. The deck sets every parameter named here.

.include supply.spice
.include light.spice
.include bias_currents.spice
.include sense.spice
.include ../../cells/pixel.spice

xsupply vdd 0 supply start={ripple} volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xpixel vdd 0 pd fac trig vdd vdd iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel
xlight pd 0 light ibg={ibg} polarity={polarity} cross={cross} ramp={ramp} flicker={flicker}
xsense iout 0 sense vout={vout}

ctrig trig 0 15f $ estimated wire load of the missing left neighbour

* THRESHOLD READ
* A fast step of light at {read} trips the threshold stage, so that a deck can read the threshold current after
* the window that it counts. A deck with no read puts {read} past the end of its run.
iread pd 0 pwl(0 0 {read} 0 {read + 10u} {10*ibg}) $ trips the stage at least four times over at tt
