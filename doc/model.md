# Verilog-A pixel model

The model (`model/pixel.va`, module `pipdir_pixel`) stands in for one PIPDIR core where a transistor row would be too slow, such as a sweep over transit time. It has the core's 18 ports in the order of `cells/pixel.spice`. The ten bias ports are not connected inside, because the model takes its currents as parameters. OpenVAF compiles only continuous-time behaviour correctly, so every threshold and switch is a logistic or tanh function of a node voltage, and every state is a node with a capacitor or a first-order lag. The model uses no cross, timer, transition, idtmod or absdelay.

`make model` compiles it with OpenVAF into `build/model/pixel.osdi`, which is never committed. A deck loads it with `pre_osdi build/model/pixel.osdi` in a `.control` block ahead of the netlist and places a pixel as `Nname vdd vss pd ... nb_out modelname`, with `.model modelname pipdir_pixel name=value ...`. The instance name must start with N.

## Equations

We write UT for the thermal voltage, n for slope_factor and σ(x) = 1/(1 + e^-x). Node voltages are taken to vss. Each current that drives a node towards a rail or a clamp also carries a factor tanh(distance / v_switch_width), or tanh(distance / 2UT) for a leak, which the equations below leave out.

**Photoreceptor.** The input holds pd at v_pd and carries the whole photocurrent Iph, the bench's source and the photodiode's own dark current. vfb follows the logarithm of Iph with a first-order lag. vpr moves gain_transient times as far as vfb on a fast change, and the adaptive element, a saturating sinh of vpr - vfb, pulls it back:

```
tau_pr dvfb/dt = v_pr_ref + n UT ln(Iph / i_pr_ref) - vfb
c_adapt d(vpr - gain_transient vfb)/dt = -Iadapt
Iadapt = i_adapt_max tanh(i_adapt sinh((vpr - vfb) / (n UT)) / i_adapt_max)
```

**Differentiator.** The capacitor current is rolled off at the loop's crossover, rectified with the rectifier's standing current, and compared with the threshold on a log scale:

```
tau_dif dIdif/dt + Idif = c_dif dvpr/dt
Irect = sqrt(Idif^2 + i_rect_rest^2)
hit = σ(ln(Irect / i_threshold) / threshold_width)
```

**Threshold stage and hold-off.** A hit while armed fills the hold node from VDD. Above v_hold_trip the hold node drains the timer node free, and the Schmitt trigger on free disarms the stage, which ends the pulse. The hold node then leaks down through i_hold, and once it has fallen below v_hold_trip the timer recharges and rearms the stage. The trip level of the Schmitt trigger moves with its own state, which gives the hysteresis:

```
c_hold dhold/dt = i_hold_set hit armed - i_hold
c_timer dfree/dt = i_release - i_timer σ((hold - v_hold_trip) / v_sense_width)
tau_arm darmed/dt = σ((free - vtrip) / v_logic_width) - armed,  vtrip = v_arm_rise + (v_arm_fall - v_arm_rise) armed
pulse = holdoff armed σ((hold - v_pulse_trip) / v_logic_width) + (1 - holdoff) hit
trig_out = VDD (1 - pulse)
```

With holdoff = 0 the pulse is hit itself, which is the classic stage with no blanking.

**Facilitate, trigger and compare.** The pulse discharges fac_out at i_fac_discharge down to v_fac_clamp below VDD, and i_fac_leak brings it back. A window is open while VDD - fac is above v_window. vright charges while this pixel's window is open and the right neighbour's trigger is low. vleft charges while the neighbour's window is open and this pixel pulses:

```
c_fac d(VDD - fac)/dt = i_fac_discharge pulse - i_fac_leak
open(x) = σ((VDD - x - v_window) / v_window_width)
c_dir dvright/dt = i_dir_charge open(fac_out) σ((VDD/2 - trig_in) / v_logic_width) - i_dir_leak
c_dir dvleft/dt = i_dir_charge open(fac_in) pulse - i_dir_leak
```

A direction node charges to VDD - v_dir_drop.

**Output amplifier.** The current leaves the pixel at iout for rightward motion, as in `cells/output_ota.spice`. The pair starves as its inputs leak low, so the current halves where the larger input reaches v_ota_half:

```
Iout = i_tail tanh((vright - vleft) / v_steer) σ((max(vright, vleft) - v_ota_half) / v_ota_width)
```

The timing of the pixel follows from the parameters. The expressions below give these values at 1.8 V with the defaults, and they are not from a simulation. The transistor core's figures are in the README (PIPDIR, Key parameters).

| Figure | Expression | Defaults | Transistor core |
|---|---|---|---|
| Pulse width | c_timer (VDD - v_arm_fall) / (i_timer - i_release) | 0.20 ms | 0.17 to 0.30 ms |
| Hold-off | c_hold (VDD - v_hold_trip) / i_hold + c_timer v_arm_rise / i_release | 9.2 ms | 10.2 ms |
| Facilitation window | c_fac (v_fac_clamp - v_window) / i_fac_leak | 70 ms | 62 to 79 ms |
| Persistence | c_dir (VDD - v_dir_drop - v_ota_half) / i_dir_leak | 17.1 ms | 15.6 to 18.0 ms |

## Parameters

At each corner, the command benches model_agree and model_sweep set fifteen parameters from simulations of the blocks, each with the bias block and the bench's reference currents, through the header and cell netlist that signoff writes for that corner (`pipdir/model_params.py`). The defaults come from the circuit's comments and are used only where a deck sets no value.

| Parameter | Default | Taken at each corner from |
|---|---|---|
| gain_transient | 3.2 | photoreceptor at 1 nA: vpr over vfb at 100 Hz, above the adaptation and below the loop's bandwidth |
| slope_factor | 1.47 | photoreceptor: rise of vfb from 1 nA to 10 nA over UT ln 10 |
| c_dif | 0.97 pF | the kit's MIM at the size of the differentiator's xcap in the cell netlist, at 1 kHz |
| i_threshold | 17 pA | threshold stage fed through a diode of the differentiator's output size: the input current at which the stage's first inverter trips |
| c_hold | 0.16 pF | threshold stage: capacitance of the hold node at 1 kHz |
| i_hold | 30 pA | threshold stage: current out of the hold node held at 0.6 V |
| i_fac_leak | 12 pA | FTC: current into fac held 1 V below VDD |
| c_fac | 1 pF | FTC: capacitance of fac at 1 kHz |
| i_dir_leak | 39 pA | FTC with the window shut: the constant current that takes vright from its charged level down to v_ota_half in the time that its own leak curve takes |
| c_dir | 0.5 pF | FTC: capacitance of vright at 1 kHz |
| v_dir_drop | 0 V | FTC under the persistence bench's stimulus: VDD less vright 0.5 ms after the right neighbour's 0.1 ms trigger |
| i_tail | 100 nA | output amplifier into 0.9 V, left input at 0 V: the largest output current as the right input sweeps |
| v_ota_half | 0.47 V | the same sweep: the right input at which the current is half of i_tail |
| v_ota_width | 35 mV | the same sweep: the 25% and 75% points, as a logistic's width |
| v_steer | 80 mV | output amplifier with the left input at 1 V: the two half-current points of the right input, as the width of a tanh |
| holdoff | 1 | set by the deck: 0 removes the blanking |

The other parameters keep their defaults.

| Parameter | Default | Source |
|---|---|---|
| tau_pr | 50 us | chosen, half the shortest ramp in the sweep |
| v_pd | 0.45 V | chosen near the input device's gate-source voltage, it sets the photodiode's bias and so its dark current |
| v_pr_ref, i_pr_ref | 0.6 V, 1 nA | place the resting level of vfb, on which no figure depends |
| c_adapt | 0.24 pF | C1, three 6 um by 6 um MIM units |
| i_adapt | 0.9 pA | the two sense devices of the adaptive element, 0.45 pA each with vpr at vfb |
| i_adapt_max | 110 pA | adaptation tails |
| tau_dif | 45 us | differentiator crossover near 3.5 kHz |
| i_rect_rest | 5 pA | rectifier standing current |
| threshold_width | 0.05 | chosen, hit goes from 27% to 73% over a 10% change of current |
| i_hold_set | 10 nA | chosen, fills the hold node in about 30 us |
| v_hold_trip | 0.4 V | hold-off trip point of the timer drain |
| v_pulse_trip | 0.8 V | trip point of the pulse gate on the hold node |
| c_timer | 47 fF | 20 fF timer capacitor and the 27 fF gate of the Schmitt trigger's long nFET |
| i_timer, i_release | 0.3 nA, 34 pA | timer limit and timer load |
| v_arm_fall, v_arm_rise | 0.65 V, 1.25 V | trip points of the Schmitt trigger |
| tau_arm | 1 us | chosen, far shorter than the pulse |
| i_fac_discharge | 30 nA | current limit of the facilitation discharge |
| v_fac_clamp | 1.5 V | discharge clamp |
| v_window, v_window_width | 0.66 V, 20 mV | chosen for a 70 ms window, in the middle of the transistor core's range |
| i_dir_charge | 20 nA | chosen, charges a direction node to VDD within 0.1 ms |
| v_sense_width, v_logic_width, v_switch_width | 40 mV, 20 mV, 50 mV | chosen |

## Transit sweep

`model/row.spice` wires three model pixels as `cells/row.spice` does. The rightmost sees an idle neighbour, and the bias ports are tied to vss with no bias block. `pipdir/model_sweep.py` places eight such rows in one deck, one for each direction, polarity and background (100 pA and 10 nA). Each row has its own supply, photodiodes and sense amplifiers from the row benches' includes, so it sees the same 74% edges, photocurrents and 0.9 V sense load as the transistor rows, without supply ripple. One deck runs for each transit and each variant, with the hold-off and without it, and ngspice's largest step is 20 us, about ten steps in the shortest pulse.

At each point the sweep takes dir_na as the sign benches do, the lowest value of the middle output times the edge direction from 1 to 5 ms after the later ramp of B and C ends. It counts each pixel's pulses on its trig_out. Every point goes into `model_sweep.csv` in the run folder:

| Column | Meaning |
|---|---|
| transit_ms, direction, polarity, ibg | the point |
| dir_na | middle output in the edge direction, worst over the window, in nA |
| pulses_a, pulses_b, pulses_c | pulses of each pixel in the whole run |
| classic_dir_na, classic_pulses_a to classic_pulses_c | the same without the hold-off |

The sweep prints `dir_na` (the worst over every point, which the stretch row model_speed_range judges against 50 nA), `classic_dir_na_worst` (the worst without the hold-off, which no row judges) and one line for each point. A simulation that fails or ends short stops it with no figure.

Signoff runs the sweep as the command bench model_sweep at each corner, with the parameters that the blocks give at that corner. `python3 -m pipdir.model_sweep --table CSV` prints the table below from a sweep's CSV.

### Results

These tables come from the model, with its parameters taken from the blocks at each corner, in the CI run of commit 995cf5d (`.ci/run` on a clean clone, 2026-12-21, command bench model_sweep). Each line is the worst of the eight points at that transit, and every point is in the run's `model_sweep.csv`. A corner's sweep took 80 to 111 s, with the block simulations for its parameters, beside the rest of CI. The tables were printed with `python3 -m pipdir.model_sweep --table`.

At tt (1.8 V, 27 C):

| Transit (ms) | dir_na (nA) | Pulses of B | Without hold-off: dir_na (nA) | Pulses of B |
|---|---|---|---|---|
| 1 | 103.8 | 1 | 0.0 | 2 |
| 2 | 103.8 | 1 | 33.6 | 2 |
| 3 | 103.8 | 1 | 103.8 | 2 |
| 5 | 103.8 | 1 | 103.8 | 2 |
| 7 | 103.8 | 1 | 103.8 | 2 |
| 10 | 103.8 | 1 | 103.8 | 2 |
| 15 | 103.8 | 1 | 103.8 | 2 |
| 20 | 103.8 | 1 | 103.8 | 2 |
| 30 | 103.8 | 1 | 103.8 | 2 |
| 50 | 103.8 | 1 | 103.8 | 1 to 2 |
| 70 | 103.7 | 1 to 2 | 103.8 | 1 to 2 |
| 80 | -0.0 | 1 | 0.0 | 1 to 2 |
| 90 | -0.0 | 1 | -0.0 | 1 to 2 |
| 100 | -0.0 | 1 | -0.0 | 1 to 2 |

At ss_cold (ss, 1.62 V, 0 C):

| Transit (ms) | dir_na (nA) | Pulses of B | Without hold-off: dir_na (nA) | Pulses of B |
|---|---|---|---|---|
| 1 | 100.0 | 1 | 0.0 | 2 |
| 2 | 100.0 | 1 | 29.9 | 1 to 2 |
| 3 | 100.0 | 1 | 100.0 | 2 |
| 5 | 100.0 | 1 | 100.0 | 2 |
| 7 | 100.0 | 1 | 100.0 | 2 |
| 10 | 100.0 | 1 | 100.0 | 2 |
| 15 | 100.0 | 1 | 100.0 | 2 |
| 20 | 100.0 | 1 | 100.0 | 2 |
| 30 | 100.0 | 1 | 100.0 | 2 |
| 50 | 100.0 | 1 | 100.0 | 1 to 2 |
| 70 | 99.8 | 1 to 2 | 100.0 | 1 to 2 |
| 80 | 0.0 | 1 | 100.0 | 1 to 2 |
| 90 | 0.0 | 1 | 0.0 | 1 to 2 |
| 100 | -0.0 | 1 | -0.0 | 1 to 2 |

At ff_hot (ff, 1.98 V, 70 C):

| Transit (ms) | dir_na (nA) | Pulses of B | Without hold-off: dir_na (nA) | Pulses of B |
|---|---|---|---|---|
| 1 | 107.3 | 1 | 0.0 | 2 |
| 2 | 107.3 | 1 | 31.0 | 2 |
| 3 | 107.3 | 1 | 107.3 | 2 |
| 5 | 107.3 | 1 | 107.3 | 2 |
| 7 | 107.3 | 1 | 107.3 | 2 |
| 10 | 107.3 | 1 | 107.3 | 2 |
| 15 | 107.3 | 1 | 107.3 | 2 |
| 20 | 107.3 | 1 | 107.3 | 2 |
| 30 | 107.3 | 1 | 107.3 | 2 |
| 50 | 107.3 | 1 | 107.3 | 1 to 2 |
| 70 | 0.0 | 1 | 107.3 | 1 to 2 |
| 80 | -0.0 | 1 | -0.0 | 1 to 2 |
| 90 | -0.0 | 1 | -0.0 | 1 to 2 |
| 100 | -0.0 | 0 to 1 | -0.0 | 1 to 2 |

- With the hold-off, every pixel fires once and the sign holds at 99.8 nA or more from 1 to 70 ms at tt and ss_cold, and from 1 to 50 ms at ff_hot. Beyond that, B's window has closed before C fires, so neither direction node charges and the output stays at zero. The limit is the facilitation window, 62 to 79 ms in the transistor core, and the project row facilitation_closed keeps it shut by 85 ms. The worst dir_na of every sweep is therefore 0 nA, and the stretch row model_speed_range is missed. At 70 ms, B fires a second time in some points, after its hold-off, on the slow ramp.
- Without the hold-off, the sign is lost at 1 ms (0 nA) and weakened at 2 ms (30 to 34 nA), because B's second pulse falls inside C's window and charges vleft as well as vright. From 3 ms on, B's second pulse ends before C fires.
- Without the hold-off, B fires twice at every transit up to 30 ms, and above that on falling edges only. The second pulse is the adaptive element's recovery. The transistor classic detector fires twice at 26 ms and below at tt (Transit scan of the double pulse bench), and PIPDIR's own front end without the hold-off gives one merged pulse. We have not traced whether the merge in the transistors comes from the delay of the threshold stage, which the model leaves out.

## Agreement with the transistors

The command bench model_agree (`pipdir/model_agree.py`) takes the parameters from the blocks as above. It then runs the FTC and output amplifier with the bias block under the persistence bench's stimulus, in which this pixel's pulse opens its window and the other side triggers 10 ms later, and takes the transistors' persistence as that bench does. The model pixel sees the same sequence at its ports, with its own pulse made by an edge of light at pd, and its persistence is taken the same way. persist_err_pct is the larger of the two directions' errors, in percent of the transistors' figure. In the CI run of commit 995cf5d:

| Corner | Transistors, rightward and leftward | Model, rightward and leftward | persist_err_pct |
|---|---|---|---|
| tt | 17.01 ms, 16.94 ms | 16.06 ms, 16.14 ms | 5.6 |
| ss_cold | 15.84 ms, 15.65 ms | 14.91 ms, 14.96 ms | 5.9 |
| ff_hot | 17.89 ms, 17.98 ms | 16.92 ms, 17.02 ms | 5.4 |

The model reads about 5.5% short at every corner, inside the 15% of the specification. We have not traced the shortfall.

The model has one leak current for both direction nodes, taken from vright. Under the planted fault direction_leak_length (the rightward leak drawn at l=2), a run of model_agree at tt on a copy of commit 995cf5d with the patch applied (`signoff sim`, 2026-12-21) gave 4.92 ms rightward on the transistors against 4.31 ms on the model, and 16.94 ms leftward against 4.37 ms, so persist_err_pct rose to 74. The model follows the faulty leak, and the bench shows that one side disagrees.

## Limits of the model

- tau_pr does not depend on the photocurrent, so the model responds as fast at 100 pA as at 10 nA.
- The differentiator has no dead zone and the threshold stage no delay, so the model's pulse follows the light sooner than the transistor core's, whose latency after the crossing is up to 0.78 ms at 2 ms transit.
- The model draws its output, leak and switch currents from vdd but not its bias currents, so it gives no figure of power, and it has not been run under supply ripple.
