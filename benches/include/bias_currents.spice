* Bench reference currents, one per bias line
* They start at {start} times their value and reach it at {rise}, so a start-up bench can ramp them with VDD.

.subckt bias_currents vdd vss pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out params: start=1 rise=1u
ipr pb_pr vss pwl(0 {start*0.9n} {rise} 0.9n)
ithr pb_thr vss pwl(0 {start*170p} {rise} 170p)
ifac pb_fac vss pwl(0 {start*120p} {rise} 120p)
ipdiff pb_diff vss pwl(0 {start*5n} {rise} 5n)
icas vdd nb_cas pwl(0 {start*0.25n} {rise} 0.25n)
idiff vdd nb_diff pwl(0 {start*1n} {rise} 1n)
irect vdd nb_rect pwl(0 {start*340p} {rise} 340p)
ihold vdd nb_hold pwl(0 {start*300p} {rise} 300p)
ileak vdd nb_leak pwl(0 {start*390p} {rise} 390p)
iout vdd nb_out pwl(0 {start*10n} {rise} 10n)
.ends
