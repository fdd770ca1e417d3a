* Three PIPDIR model pixels

.subckt model_row vdd vss pd_a pd_b pd_c iout_a iout_b iout_c

* PIXELS
* The model takes its bias currents as parameters, so its bias ports are tied to vss. The deck gives the .model line
* of pixel_model, with the parameters of its corner.
* The rightmost pixel sees an idle neighbour: not facilitated and not pulsing.
na vdd vss pd_a fac_a trig_a fac_b trig_b iout_a vss vss vss vss vss vss vss vss vss vss pixel_model
nb vdd vss pd_b fac_b trig_b fac_c trig_c iout_b vss vss vss vss vss vss vss vss vss vss pixel_model
nc vdd vss pd_c fac_c trig_c vdd vdd iout_c vss vss vss vss vss vss vss vss vss vss pixel_model

.ends
