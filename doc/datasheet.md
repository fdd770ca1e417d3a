# PIPDIR datasheet

PIPDIR is one axis of a direction-of-motion pixel for a focal-plane motion array, built from SKY130 1.8 V devices. Each pixel turns an intensity edge that passes over its photodiode into a single pulse. The pulse opens a facilitation window in the pixel and is compared with the pulse of the right neighbour, in the facilitate, trigger and compare (FTC) architecture of "Pulse-Based 2-D Motion Sensors" (Section IV-B). The order in which the pixel and its right neighbour fire sets the sign of the output, a current of about 100 nA that holds for about 17 ms.

The classic temporal edge detector of the same paper (Section III) fires a second, recovery pulse after a falling edge, which can trigger the wrong direction at short transit times. PIPDIR's threshold stage therefore blanks itself for about 10 ms after each pulse (the hold-off), so an edge gives one pulse. Under the 50 mV 1 MHz supply ripple, and on slow edges at 50 ms transit, the pulse can break near its start and rise again, so a counter on pulse or trig_out can see two pulses. The sign is unchanged.

## Operation

![Block diagram](datasheet/block_diagram.png)

The signal passes through five blocks in the core:

- The photoreceptor is an adaptive logarithmic stage with a capacitive divider, which gives a transient gain of 3 on vpr.
- The differentiator copies vpr onto one plate of a 0.97 pF capacitor and rectifies the current at the other plate, so an edge of either polarity gives a current in the diode on vdif.
- The threshold stage fires when that current exceeds 17 pA. It gives a pulse of about 0.2 ms (pulse, and pulse_n on trig_out) and then holds off for about 10 ms.
- The FTC block pulls its facilitation node (fac_out) about 1.5 V below VDD at each pulse. The node leaks back up, and the window closes 62 to 79 ms after the pulse.
- The output amplifier compares the two direction nodes, vright and vleft, and steers its 100 nA tail current out of or into iout.

A rightward edge reaches this pixel first. Its own pulse facilitates it, and the right neighbour's pulse (trig_in) then charges vright, so iout flows out of the pixel. A leftward edge reaches the right neighbour first and pulls fac_in low, and this pixel's own pulse then charges vleft, so iout flows into the pixel. Each direction node leaks to VSS through 39 pA, which sets the persistence. The column's sense amplifier holds iout at a fixed voltage.

The bias references sit in a block of their own at the edge of the array, one for each row, and feed every core of the row.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | photodiode cathode (the photodiode lies outside the core) |
| fac_out | output | facilitation node, low while the window is open, to the left neighbour |
| trig_out | output | own pulse, active low, to the left neighbour |
| fac_in, trig_in | input | fac_out and trig_out of the right neighbour |
| iout | output | direction current, positive (out of the pixel) for rightward motion, into the column's sense amplifier |
| pb_pr, pb_thr, pb_fac, pb_diff | input | pFET bias lines |
| nb_cas, nb_diff, nb_rect, nb_hold, nb_leak, nb_out | input | nFET bias lines |

## Bias

Each line is set by one diode-connected reference in the bias block, which is fed by a reference current and decoupled by a 10 um by 10 um MIM to its own rail. The testbenches drive the references with the currents below.

| Line | Reference current | Sets in the core |
|---|---|---|
| pb_pr | 0.9 nA | photoreceptor load, 90 pA |
| pb_thr | 170 pA | threshold current, 17 pA, and the 34 pA load of the pulse timer |
| pb_fac | 120 pA | facilitation leak, 12 pA |
| pb_diff | 5 nA | differentiator OTA tail, 0.5 nA |
| nb_cas | 0.25 nA | photoreceptor cascode gate, and 110 pA in each of the two adaptation tails |
| nb_diff | 1 nA | differentiator follower sink, 2.3 nA |
| nb_rect | 340 pA | rectifier standing current, about 5 pA |
| nb_hold | 300 pA | hold-off leak, 30 pA, and the 0.3 nA limit of the pulse timer |
| nb_leak | 390 pA | leak of each direction node and of the window sense, 39 pA |
| nb_out | 10 nA | output tail, 100 nA, and the 30 nA facilitation discharge during a pulse |

## Results

Every figure in the two tables below comes from the CI run of commit 995cf5d (`.ci/run` on a clean clone, 2026-12-21). Its 436 transistor figures are identical to those of the CI run of commit b0cc6e4 on the same circuits. Each figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C) and the points that its row names. A row whose limit is a range gives both ends. The View column says whether the bench simulated extracted cores (three in a row, or one with its bias block for flicker and power), the schematics of the blocks, or the Verilog-A model with parameters taken from the blocks at the same corner.

The rows of the specification, with its locked limits:

| Row | Limit | Worst | Corner and point | View | Run |
|---|---|---|---|---|---|
| function_typical: middle output in the edge direction, 10 ms transit, 1 nA | at least 50 nA | 103.6 nA | tt, rightward | extracted | CI, 995cf5d |
| function_corners: the same at every corner | at least 50 nA | 100.5 nA | ss_cold, rightward | extracted | CI, 995cf5d |
| sign_2ms: 2 ms transit, 50 mV 1 MHz supply ripple | at least 50 nA | 98.7 nA | ss_cold, rightward, 10 nA, rising | extracted | CI, 995cf5d |
| sign_50ms: 50 ms transit | at least 50 nA | 98.8 nA | ss_cold, rightward, 10 nA, rising | extracted | CI, 995cf5d |
| one_pulse_per_edge: pulses per edge of a bar at 2 ms transit, without supply ripple | exactly 1 | 1 | every corner and background | extracted | CI, 995cf5d |
| flicker_no_pulse: 20 ms of 10% 120 Hz flicker under ripple | 0 pulses | 0 | every corner and background | extracted | CI, 995cf5d |
| flicker_iout: largest 1 ms mean of \|iout\| in the same runs | at most 5 nA | 0.0053 nA | ff_hot, 100 pA | extracted | CI, 995cf5d |
| output_current: triggered output into 0.6 to 1.2 V, 0 and 70 C | 75 to 125 nA | 99.4 nA | ss_cold, rightward, 0 C, 1.2 V | schematic | CI, 995cf5d |
| | | 108.2 nA | ff_hot, leftward, 0 C, 1.2 V | schematic | CI, 995cf5d |
| persistence: output above half its held level, 0 and 70 C | 10 to 30 ms | 15.6 ms | ss_cold, leftward, 0 C | schematic | CI, 995cf5d |
| | | 18.0 ms | ff_hot, leftward, 70 C | schematic | CI, 995cf5d |
| mismatch_fires: 20 samples on a 50 ms transit edge | at least 1 pulse | 1 in each of 80 runs | tt, both polarities and backgrounds | schematic | CI, 995cf5d |
| mismatch_silent: 20 samples in 20 ms of flicker | 0 pulses | 0 in each of 40 runs | tt, both backgrounds | schematic | CI, 995cf5d |
| power: one core with its bias references at 100 pA steady light, with no edge | at most 0.7 uW | 0.040 uW | tt | extracted | CI, 995cf5d |
| photoreceptor_phase_margin | at least 45 degrees | 83.0 degrees | ff_hot, 100 pA | schematic | CI, 995cf5d |
| differentiator_phase_margin | at least 45 degrees | 88.3 degrees | ff_hot, 10 nA, falling | schematic | CI, 995cf5d |
| startup_sign: edge 100 ms after a 1 ms supply ramp, 100 pA | at least 50 nA | 100.5 nA | ss_cold, rightward | extracted | CI, 995cf5d |
| double_pulse_classic: classic detector, stage without hold-off, 26 ms falling edge | at least 2 pulses | 2 | tt | schematic | CI, 995cf5d |
| double_pulse_removed: the same edge, stage with hold-off | exactly 1 | 1 | tt | schematic | CI, 995cf5d |
| model_persistence: model against transistors at the same corner | at most 15% | 5.9% | ss_cold, 15.65 ms leftward on the transistors, 14.96 ms on the model | model and schematic | CI, 995cf5d |
| model_speed_range (stretch): correct sign from 1 to 100 ms transit | at least 50 nA | 0 nA, unmet | every corner, from 80 ms transit (70 ms at ff_hot) | model | CI, 995cf5d |

Each edge adds the supply charge of its pulse and hold-off, and a triggered output adds its 100 nA tail, so with edges at the highest rate that the hold-off lets through the mean power at tt exceeds the specification's 0.7 uW.

With 100 mismatch samples rather than 20, one sample misses mismatch_silent (see Mismatch below).

The project's own rows, which cover cases of the design review that the specification does not:

| Row | Limit | Worst | Corner and point | View | Run |
|---|---|---|---|---|---|
| mismatch_latency_spread: sigma of one core's latency, 2 ms transit, 20 samples | at most 0.0707 ms | 0.040 ms | tt, 100 pA, rising | schematic | CI, 995cf5d |
| mismatch_pulse_width: each sample's pulse on the same edge | at most 1 ms | 0.30 ms | tt, 100 pA, falling | schematic | CI, 995cf5d |
| pr_swing_top: highest vpr, rising edge at 10 nA | at most 0.95 V | 0.903 V | ss_cold | schematic | CI, 995cf5d |
| pr_swing_bottom: lowest vpr, falling edge at 100 pA | at least 0.18 V | 0.189 V | ff_hot | schematic | CI, 995cf5d |
| pr_step_overshoot: 5% step at 26 pA | at most 1.4% | 0.70% | ff_hot | schematic | CI, 995cf5d |
| pulse_latency: pulse after the crossing, 2 ms transit under ripple | at most 1 ms | 0.78 ms | ff_hot, leftward, 100 pA, rising | extracted | CI, 995cf5d |
| latency_spread: B against C at 100 pA | at most 0.3 ms | 0.012 ms | ff_hot, rightward, rising | extracted | CI, 995cf5d |
| startup_quiet: pulses between the supply ramp and the edge | 0 | 0 | every corner | extracted | CI, 995cf5d |
| startup_unfacilitated: fac below VDD when the edge arrives | at most 100 mV | 0.0002 mV | ff_hot | extracted | CI, 995cf5d |
| facilitation_open: direction node after a trigger 55 ms into the window | within 200 mV of VDD | 0.062 mV | ff_hot, 0 C | schematic | CI, 995cf5d |
| facilitation_open_left: the left neighbour's node in the same window | within 200 mV of VDD | 0.062 mV | ff_hot, 0 C | schematic | CI, 995cf5d |
| facilitation_closed: direction node after a 1 ms trigger at 85 ms | at most 0.3 V | 0.005 V | ff_hot, 70 C | schematic | CI, 995cf5d |
| holdoff_outlasts_classic: end of the hold-off after the end of the classic second pulse | more than 0 ms | 7.7 ms | tt | schematic | CI, 995cf5d |
| sign_50ms_hot_low_supply: sign at 50 ms transit, 70 C and 1.62 V | at least 50 nA | 100.5 nA | ff_hot at 1.62 V, rightward, 100 pA, rising | extracted | CI, 995cf5d |
| holdoff_cycle_charge: supply charge of the threshold stage and FTC over one pulse and hold-off, with a fixed 11 pA resting input and a 0.3 ms 200 pA hit in place of the differentiator | at most 18 nC | 8.5 nC | ff_hot | schematic | CI, 995cf5d |

On a whole core after a 74% edge the charge is larger, because the differentiator's current after the edge holds the amplifier node near the inverter's trip point, and at ff_hot it fails the row's 18 nC.

In the same CI run, `signoff run signoff/pixel.toml` passed DRC, LVS, extraction and power on the drawn core, and both configurations ended in SIGNOFF PASS, with every planted fault caught (README, Planted faults). The stretch row model_speed_range gates nothing and is printed as missed. It stands on the list of open items with the reason below.

The plots below are drawn by `pipdir/datasheet_plots.py`, which `make datasheet-plots` runs on a sign-off run's folder. Each one names its run and view in its title.

### Output current

The triggered output was measured into 0.6, 0.9 and 1.2 V, in each direction, at 0 and 70 C and every corner (bench iout, schematic). It stays between 99.4 and 108.2 nA, inside the 75 to 125 nA of the specification. From 0.6 to 1.2 V the leftward current rises by up to 6.8 nA, and the rightward one falls by less than 1.2 nA.

![Output current against output voltage](datasheet/output_current.png)

### Persistence

After a trigger the output holds near 100 nA and falls once the direction node has leaked down to where the output amplifier loses its tail current (bench persist, schematic). It stays above half its held level for 15.6 to 18.0 ms over the corners, directions and temperatures. The spike at the trigger is the amplifier ringing while the direction node charges, and the held level is taken from 0.5 ms after the trigger.

![Persistence at each corner](datasheet/persistence.png)

### Double pulse and hold-off

The double-pulse bench drives the classic detector, built from kit devices as a bench reference, and PIPDIR's own front end with the same falling 74% edge at 26 ms transit. This is the slowest transit at which the classic detector fires twice at tt. The classic differentiator's output, fed into a threshold stage without the hold-off, gives two pulses. The same output into the stage with the hold-off gives one pulse, and the hold-off ends 10.2 ms after the crossing, 7.7 ms after the classic second pulse. PIPDIR's front end gives one merged pulse of 3.0 ms even without the hold-off.

![Classic and PIPDIR pulses on a falling edge](datasheet/double_pulse.png)

### Transit range

The plot shows the output in the edge direction against transit time. The curves are the Verilog-A model's sweep at tt (model_sweep in the same CI run, parameters from the blocks at tt), the solid black line the worst of its eight curves at each transit, and the dashed black line the worst of the same model with the hold-off removed, which is the classic stage. The points are the sign_2ms and sign_50ms rows at every corner, on extracted cores. The dashed grey line marks 26 ms, at and below which the classic detector of the double-pulse bench fires twice at tt ([double pulse scan](double_pulse_scan.md)), and the dotted line the 50 nA of the stretch row model_speed_range.

With the hold-off, the model gives the right sign at 99.8 nA or more from 1 to 70 ms at tt and ss_cold and from 1 to 50 ms at ff_hot, with every pixel firing once up to 50 ms. Beyond that the sign is lost, because B's facilitation window has closed before C fires. The transistor core's window closes 62 to 79 ms after the pulse, and the project row facilitation_closed holds it shut by 85 ms, so the stretch row's 100 ms is out of the design's range. Without the hold-off, the model loses the sign at 1 ms (0 nA) and weakens it at 2 ms (30 to 34 nA at every corner), as the classic detector's second pulse falls inside the neighbour's window. The model's pulses are not those of the transistor classic detector, which fires twice only at 26 ms transit and below at tt (Verilog-A pixel model, Transit sweep).

![Output against transit](datasheet/transit.png)

### Model agreement

The command bench model_agree takes the model's parameters from simulations of the blocks at each corner, runs the model and the transistors' FTC and output amplifier under the persistence bench's stimulus in both directions, and compares their persistence. The model reads about 5.5% short at every corner. Its shortfall has not been traced further.

| Corner | Transistors, rightward and leftward | Model, rightward and leftward | Worst error |
|---|---|---|---|
| tt | 17.01 ms, 16.94 ms | 16.06 ms, 16.14 ms | 5.6% |
| ss_cold | 15.84 ms, 15.65 ms | 14.91 ms, 14.96 ms | 5.9% |
| ff_hot | 17.89 ms, 17.98 ms | 16.92 ms, 17.02 ms | 5.4% |

### Mismatch

CI runs the two mismatch benches with 20 samples at tt. Outside CI we ran them with 100 samples (`make mismatch-100` at commit 29785fa, on 2026-12-21, on the schematic core with its estimated wire loads), and the [mismatch record](mismatch_100.md) lists every sample. Sample N uses seed N, so the first 20 samples gave exactly the figures of the CI run of commit b0cc6e4.

| Figure | Smallest of 100 samples | Point |
|---|---|---|
| edge_margin | 1.317 (sample 31) | tt, 100 pA, 50 ms transit, rising edge |
| flicker_margin | 1.187 (sample 44) | tt, 10 nA |

Every sample fired on the 50 ms edge, and every margin lies above 1. Two samples gave extra pulses all the same:

- Sample 54 fired twice in the flicker at 10 nA, so mismatch_silent misses at that point in 1 of 100 samples, although the sample's flicker_margin is 1.225.
- Samples 54 and 99 fired twice on the 50 ms edge at all four points. The second pulse comes about 11 ms after the first, just after the hold-off ends.

We reran the flicker deck of sample 54 at 10 nA with the threshold stage's nodes and currents saved. In that sample the stage's mirror (xmirror) carries 1.28 times the current of the diode xdif, so the copy of the flicker current reaches the 16.8 pA of the threshold source. The amplifier node (amp) sits between 0.72 and 0.85 V, and the stage trips whenever it falls to 0.73 V. Both margins leave out the mismatch between xmirror and xdif, so a margin above 1 does not guarantee that a sample stays silent. The second pulse on the slow edge has the same cause. A run of mc_edge with 55 samples at tt, 100 pA and rising (`signoff sim`, 2026-12-21), which repeats sample 54, shows the rectifier's standing current putting 13.0 pA into xdif at rest, so that xmirror's copy sits at the 16.8 pA threshold. When the hold-off ends, 11.2 ms after the first pulse, the adaptation's slow recovery has added 0.8 pA, and the stage fires again. Over those 55 samples the current in xdif at rest runs from 7.8 to 14 pA, against thresholds of 9.5 to 17.1 pA, only 1.005 to 1.42 times as large in the same sample, so the silence of a pixel at rest depends on a narrow margin that neither margin figure reads.

![Detection margins of 100 mismatch samples](datasheet/mismatch_margin.png)

The margin is narrower at ff_hot, where a sample can sit past its trip point at rest, fire in flicker and after each hold-off, and draw many times the resting supply current.

## Layout

The core is drawn in Magic from the kit's device generators and measures 70.6 um by 75.2 um. It holds 72 MOSFETs and 16 MIM capacitors of the schematic, with dummies at the ends of each stack of long leak devices. The photodiode and the bias block lie outside it. The drawn core passes DRC and LVS against its schematic in the CI run of commit 995cf5d. Antenna and density rules are not run.

![Drawn core](layout.png)
