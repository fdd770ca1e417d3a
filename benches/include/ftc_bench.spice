* FTC and output amplifier of one pixel, with its bias references and the column sense amplifier
* This pixel fires 10 ms before its right neighbour for {direction} = 1, and 10 ms after it for -1.

.include supply.spice
.include bias_currents.spice
.include sense.spice

xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias
xftc vdd 0 pulse pulse_n fac_in trig_in fac vleft vright pb_fac nb_leak nb_out ftc
xota vdd 0 vright vleft iout nb_out output_ota
xsense iout 0 sense vout={vout}

* WIRES
cfac fac 0 15f $ estimated wire load, runs to the left neighbour
ctrig pulse_n 0 15f $ estimated wire load, runs to the left neighbour
cleft vleft 0 3f $ estimated wire load
cright vright 0 3f $ estimated wire load
ciout iout 0 10f $ estimated wire load

* PULSES
* Both pulses behave as the threshold latch, with pulse_n leading pulse by one gate delay at the end, and
* last 0.1 ms, the shortest pulse expected, so the direction node has the least time to charge.
* The neighbour's facilitation stays low from its pulse to the end of the run, well inside its window.
.param own={direction > 0 ? 5m : 15m}
.param other={direction > 0 ? 15m : 5m}
.param width=0.1m edge=5n lag=5n
vpulse pulse_drive 0 pwl(0 0 {own} 0 {own+edge} {vdd} {own+width+lag} {vdd} {own+width+lag+edge} 0)
vpulse_n pulse_n_drive 0 pwl(0 {vdd} {own+lag} {vdd} {own+lag+edge} 0 {own+width} 0 {own+width+edge} {vdd})
vtrig trig_drive 0 pwl(0 {vdd} {other+lag} {vdd} {other+lag+edge} 0 {other+width} 0 {other+width+edge} {vdd})
vfac fac_drive 0 pwl(0 {vdd} {other} {vdd} {other+1u} 0)
rpulse pulse_drive pulse 10k
rpulse_n pulse_n_drive pulse_n 10k
rtrig trig_drive trig_in 10k
rfac fac_drive fac_in 100k
