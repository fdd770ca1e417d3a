* Supply with its 1 ohm source resistance and the scanners' ripple
* The square starts at {start}: VDD plus or minus 25 mV, 1 MHz, 2 ns edges. With {rise} above 0, VDD ramps up from 0 in that time.

.subckt supply vdd vss params: start=1e3 volts=1.8 rise=0
vdc dc vss pwl(0 {rise > 0 ? 0 : volts} {max(rise, 1n)} {volts})
vstep sq dc pwl(0 0 {start} 0 {start+2n} -0.025)
vsquare rip sq pulse(0 0.05 {start} 2n 2n 498n 1u)
rsource rip vdd 1
.ends
