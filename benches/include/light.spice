* Photodiode with its photocurrent
* A 74% edge ramps between ibg(1 - 0.74) and ibg(1 + 0.74) in {ramp}, centred on {cross}; {polarity} = 1 is dark to bright.
* A bar adds the opposite edge at {back}. Flicker adds ibg * {flicker} * sin(2 pi 120 t). The diode adds its own dark current.

.subckt light pd vss params: ibg=1n polarity=1 cross=1 back=1e3 ramp=1m flicker=0
xdiode vss pd sky130_fd_pr__photodiode area=400 perim=80
bph pd vss i={ibg*(1 + 1.48*polarity*(max(-0.5, min(0.5, (time - cross)/ramp)) - max(-0.5, min(0.5, (time - back)/ramp)) - 0.5) + flicker*sin(2*pi*120*time))}
.ends
