* Output amplifier steering the bidirectional current

.subckt output_ota vdd vss vright vleft iout nb_out

* TAIL
xtail tail nb_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ ten units of the nb_out reference, 100 nA, long so the current stays flat from 0.6 to 1.2 V

* INPUT PAIR
xright mirror vright tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide, so the current holds until vright is near one threshold
xleft iout vleft tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xright

* MIRROR
xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, so the copy holds with 0.4 V across xsource
xsource iout mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xdiode

.ends
