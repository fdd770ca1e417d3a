// Behavioural model of the PIPDIR core, continuous-time for OpenVAF.

`include "disciplines.vams"
`include "constants.vams"

module pipdir_pixel(vdd, vss, pd, fac_out, trig_out, fac_in, trig_in, iout,
                    pb_pr, pb_thr, pb_fac, pb_diff, nb_cas, nb_diff, nb_rect, nb_hold, nb_leak, nb_out);

inout vdd, vss, pd, fac_out, trig_out, fac_in, trig_in, iout;
inout pb_pr, pb_thr, pb_fac, pb_diff, nb_cas, nb_diff, nb_rect, nb_hold, nb_leak, nb_out;
electrical vdd, vss, pd, fac_out, trig_out, fac_in, trig_in, iout;
electrical pb_pr, pb_thr, pb_fac, pb_diff, nb_cas, nb_diff, nb_rect, nb_hold, nb_leak, nb_out;

// STATES
electrical vfb, vpr, idif, hold, free, armed, vright, vleft;
branch (pd, vss) photodiode;

// PHOTORECEPTOR
parameter real slope_factor = 1.47 from (0:inf);
parameter real gain_transient = 3.2 from (1:inf);
parameter real tau_pr = 50e-6 from (0:inf);          // first-order response of vfb
parameter real v_pd = 0.45;                          // level at which the input holds pd
parameter real v_pr_ref = 0.6;                       // resting vfb at i_pr_ref
parameter real i_pr_ref = 1e-9 from (0:inf);
parameter real c_adapt = 0.24e-12 from (0:inf);      // C1, vpr to vfb
parameter real i_adapt = 0.9e-12 from (0:inf);       // sinh scale of the adaptive element
parameter real i_adapt_max = 110e-12 from (0:inf);   // tail of each follower pair

// DIFFERENTIATOR
parameter real c_dif = 0.97e-12 from (0:inf);
parameter real tau_dif = 45e-6 from (0:inf);         // loop crossover near 3.5 kHz
parameter real i_rect_rest = 5e-12 from (0:inf);     // standing current of the rectifier

// THRESHOLD AND HOLD-OFF
parameter real i_threshold = 17e-12 from (0:inf);
parameter real threshold_width = 0.05 from (0:inf);  // in ln(rectified / i_threshold)
parameter real holdoff = 1 from [0:1];              // 0 removes the blanking, which leaves the classic stage
parameter real c_hold = 0.16e-12 from (0:inf);
parameter real i_hold = 30e-12 from (0:inf);
parameter real i_hold_set = 10e-9 from (0:inf);
parameter real v_hold_trip = 0.4;
parameter real v_pulse_trip = 0.8;
parameter real c_timer = 47e-15 from (0:inf);
parameter real i_timer = 0.3e-9 from (0:inf);
parameter real i_release = 34e-12 from (0:inf);
parameter real v_arm_fall = 0.65;
parameter real v_arm_rise = 1.25;
parameter real tau_arm = 1e-6 from (0:inf);

// FACILITATION
parameter real c_fac = 1e-12 from (0:inf);
parameter real i_fac_leak = 12e-12 from (0:inf);
parameter real i_fac_discharge = 30e-9 from (0:inf);
parameter real v_fac_clamp = 1.5 from (0:inf);       // VDD minus fac during the pulse
parameter real v_window = 0.66 from (0:inf);         // VDD minus fac where the window closes
parameter real v_window_width = 0.02 from (0:inf);

// DIRECTION NODES
parameter real c_dir = 0.5e-12 from (0:inf);
parameter real i_dir_leak = 39e-12 from (0:inf);
parameter real i_dir_charge = 20e-9 from (0:inf);
parameter real v_dir_drop = 0 from [0:inf);

// OUTPUT AMPLIFIER
parameter real i_tail = 100e-9 from (0:inf);
parameter real v_steer = 0.08 from (0:inf);
parameter real v_ota_half = 0.47;
parameter real v_ota_width = 0.035 from (0:inf);

// SMOOTH SWITCHES
parameter real v_sense_width = 0.04 from (0:inf);    // subthreshold turn-on of the timer drain
parameter real v_logic_width = 0.02 from (0:inf);    // logic levels and the Schmitt trigger
parameter real v_switch_width = 0.05 from (0:inf);   // a switch's current falls off this close to its rail

// The state equations are written as currents of 1 nA per volt, so their residuals sit well above abstol.
localparam real i_unit = 1e-9;

real ut, supply, photocurrent, vfb_target, stored, adaptation, rectified, hit, sense, trip, shot, pulse;
real own_window, neighbour_window, neighbour_trigger, charge_right, charge_left, larger, compliance, steered;

analog function real logistic;
    input x;
    real x;
    logistic = 0.5 * (1 + tanh(x / 2));
endfunction

analog begin
    ut = $vt;
    supply = V(vdd, vss);

    // PHOTORECEPTOR
    // The input holds pd at a fixed level and carries the whole photocurrent, the diode's dark current included.
    // A Newton step can pass a negative current, so a smooth floor of 1 fA keeps the logarithm defined.
    V(photodiode) <+ v_pd;
    photocurrent = -I(photodiode);
    photocurrent = 0.5 * (photocurrent + sqrt(photocurrent * photocurrent + 1e-30));
    vfb_target = v_pr_ref + slope_factor * ut * ln(photocurrent / i_pr_ref);
    I(vfb, vss) <+ i_unit * (V(vfb, vss) - vfb_target + tau_pr * ddt(V(vfb, vss)));

    // ADAPTIVE ELEMENT
    stored = V(vpr, vfb) / (slope_factor * ut);
    adaptation = i_adapt * (limexp(stored) - limexp(-stored)) / 2;
    adaptation = i_adapt_max * tanh(adaptation / i_adapt_max);
    I(vpr, vss) <+ c_adapt * ddt(V(vpr, vss) - gain_transient * V(vfb, vss)) + adaptation;

    // DIFFERENTIATOR AND RECTIFIER
    // idif holds the capacitor current at 1 V per nA, rolled off at the loop's crossover.
    I(idif, vss) <+ i_unit * (V(idif, vss) + tau_dif * ddt(V(idif, vss))) - c_dif * ddt(V(vpr, vss));
    rectified = sqrt(pow(i_unit * V(idif, vss), 2) + i_rect_rest * i_rect_rest);
    hit = logistic(ln(rectified / i_threshold) / threshold_width);

    // HOLD NODE
    I(vdd, hold) <+ i_hold_set * hit * V(armed, vss) * tanh(V(vdd, hold) / v_switch_width);
    I(hold, vdd) <+ c_hold * ddt(V(hold, vdd));
    I(hold, vss) <+ i_hold * tanh(V(hold, vss) / (2 * ut));

    // PULSE TIMER
    sense = logistic((V(hold, vss) - v_hold_trip) / v_sense_width);
    I(free, vss) <+ c_timer * ddt(V(free, vss)) + i_timer * sense * tanh(V(free, vss) / (2 * ut));
    I(vdd, free) <+ i_release * tanh(V(vdd, free) / (2 * ut));

    // SCHMITT TRIGGER
    // The trip level moves with the latch state, which gives the hysteresis.
    trip = v_arm_rise + (v_arm_fall - v_arm_rise) * V(armed, vss);
    I(armed, vss) <+ i_unit * (V(armed, vss) - logistic((V(free, vss) - trip) / v_logic_width) + tau_arm * ddt(V(armed, vss)));

    // PULSE
    shot = V(armed, vss) * logistic((V(hold, vss) - v_pulse_trip) / v_logic_width);
    pulse = holdoff * shot + (1 - holdoff) * hit;
    V(trig_out, vss) <+ supply * (1 - pulse);

    // FACILITATION
    I(fac_out, vdd) <+ c_fac * ddt(V(fac_out, vdd));
    I(vdd, fac_out) <+ i_fac_leak * tanh(V(vdd, fac_out) / (2 * ut));
    I(fac_out, vss) <+ i_fac_discharge * pulse * tanh((V(fac_out, vdd) + v_fac_clamp) / v_switch_width);

    // DIRECTION NODES
    own_window = logistic((V(vdd, fac_out) - v_window) / v_window_width);
    neighbour_window = logistic((V(vdd, fac_in) - v_window) / v_window_width);
    neighbour_trigger = logistic((supply / 2 - V(trig_in, vss)) / v_logic_width);
    charge_right = i_dir_charge * own_window * neighbour_trigger * tanh((supply - v_dir_drop - V(vright, vss)) / v_switch_width);
    charge_left = i_dir_charge * neighbour_window * pulse * tanh((supply - v_dir_drop - V(vleft, vss)) / v_switch_width);
    I(vdd, vright) <+ charge_right;
    I(vdd, vleft) <+ charge_left;
    I(vright, vss) <+ c_dir * ddt(V(vright, vss)) + i_dir_leak * tanh(V(vright, vss) / (2 * ut));
    I(vleft, vss) <+ c_dir * ddt(V(vleft, vss)) + i_dir_leak * tanh(V(vleft, vss) / (2 * ut));

    // OUTPUT AMPLIFIER
    // The pair starves once the larger input falls towards one threshold, so the current halves at v_ota_half.
    larger = (V(vright, vss) + V(vleft, vss) + sqrt(pow(V(vright, vleft), 2) + 1e-6)) / 2;
    compliance = logistic((larger - v_ota_half) / v_ota_width);
    steered = i_tail * tanh(V(vright, vleft) / v_steer) * compliance;
    I(vdd, iout) <+ steered;
end

endmodule
