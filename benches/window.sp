Facilitation window of the FTC: triggers 55 and 85 ms after the facilitating pulse
.include include/supply.spice
.include include/bias_currents.spice

xsupply vdd 0 supply volts={vdd}
xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents
xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias

* PULSES
* Every FTC fires at 5 ms as the threshold latch would, then sees one trigger from its right neighbour.
* The 85 ms triggers last 0.1 and 1 ms, the shortest and the longest pulse that the latch may give.
.param own=5m width=0.1m edge=5n lag=5n
.param early={own + 55m} late={own + 85m}
vpulse pulse_drive 0 pwl(0 0 {own} 0 {own+edge} {vdd} {own+width+lag} {vdd} {own+width+lag+edge} 0)
vpulse_n pulse_n_drive 0 pwl(0 {vdd} {own+lag} {vdd} {own+lag+edge} 0 {own+width} 0 {own+width+edge} {vdd})
vearly early_drive 0 pwl(0 {vdd} {early} {vdd} {early+edge} 0 {early+0.1m} 0 {early+0.1m+edge} {vdd})
vshort short_drive 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0 {late+0.1m} 0 {late+0.1m+edge} {vdd})
vlong long_drive 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0 {late+1m} 0 {late+1m+edge} {vdd})
rpulse pulse_drive pulse 10k
rpulse_n pulse_n_drive pulse_n 10k
rearly early_drive trig_early 10k
rshort short_drive trig_short 10k
rlong long_drive trig_long 10k

* FTC UNDER TEST
xearly vdd 0 pulse pulse_n vdd trig_early fac_early left_early right_early pb_fac nb_leak nb_out ftc
xshort vdd 0 pulse pulse_n vdd trig_short fac_short left_short right_short pb_fac nb_leak nb_out ftc
xlong vdd 0 pulse pulse_n vdd trig_long fac_long left_long right_long pb_fac nb_leak nb_out ftc
* The left neighbour of xearly fires at 55 ms, so its vleft path sees fac_early as fac_in.
xneighbour vdd 0 0 trig_early fac_early vdd fac_neighbour neighbour_left neighbour_right pb_fac nb_leak nb_out ftc

* WIRES
cearly fac_early 0 15f $ estimated wire load
cshort fac_short 0 15f $ estimated wire load
clong fac_long 0 15f $ estimated wire load
cneighbour fac_neighbour 0 15f $ estimated wire load

* TIMING
.csparam pulse={own}
.csparam early_end={early + 0.1m}
.csparam late={late}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(right_early) v(neighbour_left) v(right_short) v(right_long) v(fac_long)
tran 10u 106m 0 50u
wrdata tran.txt v(right_early) v(neighbour_left) v(right_short) v(right_long) v(fac_long)
echo "pulse $&pulse" > meta.txt
echo "early_end $&early_end" >> meta.txt
echo "late $&late" >> meta.txt
echo "supply $&supply" >> meta.txt
rusage time
.endc
.end
