* Column sense amplifier holding the output at {vout}, with 1 pF of column line
* Its input resistance is that of a current conveyor at 100 nA; the current that it senses is i(vsense) of the instance.

.subckt sense iout vss params: vout=0.9
cline iout vss 1p
rinput iout held 10k
vsense held vss {vout}
.ends
