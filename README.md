# PIPDIR

PIPDIR is one axis of a direction-of-motion pixel for a focal-plane motion array, on SKY130 1.8 V devices. Each pixel turns a passing intensity edge into a single pulse, opens a facilitation window, and compares the order in which it and its right neighbour fire (facilitate, trigger and compare, "Pulse-Based 2-D Motion Sensors", Section IV-B). The output is a current of about 100 nA whose sign is the direction of motion and which holds for about 17 ms. A hold-off in the threshold stage blanks the stage for about 10 ms after each pulse, so a late second pulse from the differentiator cannot trigger the wrong direction.

```
 photodiode (bench)                            fac_in  trig_in  (from the right neighbour)
      |                                           |       |
  pd  v                                           v       v
 [photoreceptor]--vpr-->[differentiator]--vdif-->[threshold + hold-off]--pulse, pulse_n-->[ftc]--vleft, vright-->[output OTA]--> iout
                                                                                             |        |
                                                                                          fac_out  trig_out (to the left neighbour)
 [bias] at the array edge: bench currents into diode-connected references, one gate line for every pixel
```

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). Each is the worst over the points that the row names. Three runs made them:

- CI: `.ci/run` on a clean clone on 2026-12-20, which ran `signoff run signoff/pipdir.toml` (verdict SIGNOFF OPEN: every miss is in `signoff/pending`).
- sim: `signoff sim signoff/pipdir.toml double_pulse --corner tt,ss_cold,ff_hot -j 2` of 2026-12-20, for the rows of the double pulse bench, whose classic reference was rebuilt after the CI run.
- ripple: `make -j2 ripple` of 2026-12-20 and the reruns of its unfinished points with `signoff sim benches/ripple.toml` (the same decks), for the rows of the two supply-ripple benches, which CI doesn't run because their runs take 27 to 90 minutes each (`benches/ripple.toml`, `doc/failures.rst`). Every run is listed in `doc/ripple/`: all 24 points of sign_2ms, and flicker at ss_cold only, because its tt and ff_hot runs hit the time-out while the machine was shared and were not run again. These rows stay open in `signoff/pending` while CI can't run them, and CI runs the sign_2ms deck at its worst point (ripple_sign_check).

| Row | Limit | Worst result | Corners and points | Run | Status |
|---|---|---|---|---|---|
| function_typical: middle output in the edge direction, 10 ms transit, 1 nA | at least 50 nA | 103.1 nA | tt, rightward | CI | met |
| function_corners: the same at every corner | at least 50 nA | 99.9 nA | ss_cold, rightward | CI | met |
| sign_2ms: correct sign at 2 ms transit under 1 MHz supply ripple | at least 50 nA | 99.9 nA | ss_cold, rightward, 100 pA, rising (all 24 points) | ripple | met on the schematic, open (not in CI) |
| sign_50ms: correct sign at 50 ms transit | at least 50 nA | 98.4 nA | ss_cold, rightward, 10 nA, rising | CI | met |
| one_pulse_per_edge: pulses per edge of a bar at 2 ms transit | exactly 1 | 1 | every corner, 100 pA and 10 nA | CI | met |
| flicker_no_pulse: pulses in 20 ms of 10% 120 Hz flicker under ripple | 0 | 0 | ss_cold, 100 pA and 10 nA; tt and ff_hot not recorded (time-out) | ripple | met at ss_cold, open |
| flicker_iout: largest 1 ms mean of \|iout\| in the same runs | at most 5 nA | 0.0024 nA | ss_cold, 10 nA; tt and ff_hot not recorded (time-out) | ripple | met at ss_cold, open |
| output_current: triggered output into 0.6 to 1.2 V | 75 to 125 nA | 99.4 to 108.2 nA | every corner, 0 and 70 C | CI | met |
| persistence: output above half its held level | 10 to 30 ms | 15.6 to 18.0 ms | every corner, 0 and 70 C | CI | met |
| mismatch_fires: 20 mismatch samples fire on a 50 ms transit edge | at least 1 pulse | 1 pulse in each of 80 runs | tt, both polarities, 100 pA and 10 nA | CI | met |
| mismatch_silent: 20 mismatch samples in 20 ms of flicker | 0 pulses | 0 in each of 40 runs | tt, 100 pA and 10 nA | CI | met |
| power: one pixel with its own bias references at 100 pA | at most 0.7 uW | 0.031 uW | tt | CI | met |
| photoreceptor_phase_margin | at least 45 degrees | 83.2 degrees | ff_hot, 100 pA | CI | met |
| differentiator_phase_margin: at the threshold current | at least 45 degrees | 88.1 degrees | ff_hot, 10 nA, falling | CI | met |
| startup_sign: edge 100 ms after a 1 ms supply ramp at 100 pA | at least 50 nA | 99.9 nA | ss_cold, rightward | CI | met |
| double_pulse_classic: classic detector (bench reference) and a threshold stage without hold-off, falling 74% edge at 15 ms transit | at least 2 pulses | 2 pulses, the second 0.08 ms wide and ending 1.72 ms after the crossing | tt, 1 nA | sim | met |
| double_pulse_removed: the same detector and edge into PIPDIR's threshold stage with the hold-off | exactly 1 | 1 pulse of 0.15 ms, hold-off to 10.24 ms | tt, 1 nA | sim | met |
| model_persistence, model_speed_range | model against transistors | not built | | | open |

The project's own rows cover cases of the design review that no row of the specification covers.

| Row | Limit | Worst result | Run | Status |
|---|---|---|---|---|
| ripple_sign_check: sign_2ms at its worst point (ss_cold, rightward, 100 pA, rising) | at least 50 nA | 99.9 nA | CI | met |
| pulse_latency: pulse after the crossing, 2 ms transit | at most 1 ms | 0.634 ms (ss_cold, 100 pA, rising) | ripple | met on the schematic, open (not in CI) |
| latency_spread: B against C at 100 pA, no mismatch | at most 0.3 ms | 0.012 ms (tt, leftward, 10 nA, rising) | ripple | met on the schematic, open (not in CI) |
| mismatch_latency_spread: sigma of one core's pulse latency, 2 ms transit, 20 samples | at most 0.0707 ms (3 sigma of two neighbours' difference within 0.3 ms) | 0.064 ms (100 pA, rising) | CI | met |
| mismatch_pulse_width: each sample's pulse on the same edge | at most 1 ms | 0.168 ms | CI | met |
| pr_swing_top: highest vpr on a rising edge at 10 nA, ss_cold | at most 0.95 V | 0.904 V | CI | met |
| pr_swing_bottom: lowest vpr on a falling edge at 100 pA, ff_hot | at least 0.18 V | 0.1885 V | CI | met |
| pr_step_overshoot: photoreceptor step at 26 pA (70 degrees) | at most 1.4% | 0.59% (ff_hot) | CI | met |
| startup_quiet: pulses between supply ramp and edge | 0 | 0 | CI | met |
| startup_unfacilitated: fac below VDD when the edge arrives | at most 100 mV | 0.0002 mV | CI | met |
| facilitation_open: direction node after a trigger 55 ms into the window | within 200 mV of VDD | 0.011 mV | CI | met |
| facilitation_open_left: the left neighbour's node in the same window | within 200 mV of VDD | 0.011 mV | CI | met |
| facilitation_closed: direction node after a 1 ms trigger at 85 ms | at most 0.3 V | 0.005 V | CI | met |
| holdoff_outlasts_classic: end of the hold-off after the end of the classic second pulse, same edge as double_pulse_classic | above 0 ms | 8.53 ms (tt) | sim | met |

The Verilog-A model, the layout and the planted faults are not built yet, so the model rows, the DRC and LVS checks and the extracted re-simulation of the rows marked "extracted" in the specification are open. `signoff/pending` lists every open item with its reason and best figure.

## Signals

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | photodiode cathode |
| fac_out | output | own facilitation, low while facilitated, to the left neighbour |
| trig_out | output | own pulse, active low, to the left neighbour |
| fac_in, trig_in | input | the same two signals from the right neighbour |
| iout | output | positive (out of the pixel) for rightward motion, held by the column sense amplifier |
| pb_pr, pb_thr, pb_fac | input | pFET bias lines: photoreceptor load, threshold source, facilitation leak |
| nb_cas, nb_diff, nb_hold, nb_leak, nb_out | input | nFET bias lines: photoreceptor cascode and adaptation, differentiator, hold-off leak, direction leaks, output tail |

Each bias line comes from one diode-connected reference in `cells/bias.spice`, fed by a bench current.

| Line | Reference current | Pixel current |
|---|---|---|
| pb_pr | 0.9 nA | 90 pA load |
| nb_cas | 0.25 nA | cascode gate, 2 x 110 pA adaptation tails |
| nb_diff | 1 nA | 0.5 nA OTA tail, 2.3 nA follower sink |
| pb_thr | 260 pA | 26 pA threshold and timing sources |
| nb_hold | 300 pA | 30 pA hold-off leak |
| pb_fac | 120 pA | 12 pA facilitation leak |
| nb_leak | 390 pA | 39 pA on each direction node and the window sense |
| nb_out | 10 nA | 100 nA output tail, 30 nA facilitation discharge during a pulse |

## Blocks

| Block | File | Design |
|---|---|---|
| Photoreceptor | `cells/photoreceptor.spice` | Delbrück adaptive photoreceptor, cascoded nFET input, MIM divider with a transient gain of 3, and an adaptive element of two unbalanced follower pairs whose sinh-shaped current is set by nb_cas |
| Differentiator | `cells/differentiator.spice` | five-transistor OTA with a pFET input pair driving one nFET follower with a standing sink current, so the loop has no dead zone; the capacitor current is rectified at the other plate and both signs are folded into one nFET diode (vdif) |
| Threshold | `cells/threshold.spice` | `threshold_core` (the two-transistor amplifier and two inverters of the classic stage) wrapped by the hold-off: a hit fills a hold node that a 30 pA leak empties in about 10 ms, and a width node sets a pulse of about 0.15 ms |
| FTC | `cells/ftc.spice` | facilitation MIM to VDD with a current-limited, clamped discharge and a window-end pull-up, two direction MIMs charged through series pFETs and discharged by nFET leaks |
| Output OTA | `cells/output_ota.spice` | nFET pair on vright and vleft, pFET mirror, 100 nA tail |
| Bias | `cells/bias.spice` | one reference per line, each decoupled to its own rail |

`cells/pixel.spice` joins the five blocks into the core, with estimated wire loads, and closes the photoreceptor and differentiator loops (nets vfb and vo), so that the loop benches can break them at a gate. `cells/row.spice` holds three cores and one bias block.

## Tools and commands

The project needs ngspice (45), Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification's limits in `signoff/pipdir.limits.toml`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | runs the row at tt with a rightward and a leftward edge and writes `doc/row_function.png` (photocurrents, pulses and outputs) |
| `make test` | runs the measurement tests (pytest) and `signoff run` on each configuration in `signoff/` |
| `.ci/run` | installs the packages, runs `make test`, prints the run time of each bench and the open items |
| `make double-pulse-scan` | runs the double pulse bench at tt over transits from 2 to 50 ms (outside CI, about 2 minutes at `-j 2`) and writes `doc/double_pulse_scan.md` with the onset of the classic double pulse |
| `make double-pulse-plot` | runs the double pulse bench at tt and writes `doc/double_pulse.png` |
| `make -j2 ripple` | runs the two supply-ripple benches, sign_2ms and flicker, at every corner and point (`benches/ripple.toml`), and writes their tables and run times to `doc/ripple/` |
| `make crossed` | runs each block's shortest bench at the four crossed corners of `benches/crossed.toml` (outside CI) and writes `doc/crossed_corners.md` |

`doc/row_function.png` is generated by `make demo` (`pipdir/demo.py`), `doc/ripple/*.md` by `make ripple` (`pipdir/record.py`) and `doc/crossed_corners.md` by `make crossed` (`pipdir/crossed.py`); each is committed with its generator.
`doc/row_function.png` is generated by `make demo` (`pipdir/demo.py`), `doc/double_pulse.png` by `make double-pulse-plot` (`pipdir/double_pulse_plot.py`), `doc/double_pulse_scan.md` by `make double-pulse-scan` (`pipdir/double_pulse_scan.py`), and `doc/ripple/*.md` by `make ripple` (`pipdir/record.py`); each is committed with its generator.

![Row at tt](doc/row_function.png)

## Benches

Every bench is a plain ngspice deck in `benches/`, and its figures are computed by a post script of the same name with the measurement module `pipdir/` from the waveforms that the deck writes. Stimuli follow the specification: a 74% edge ramps over a tenth of the transit time, the photodiode is the kit's 20 um by 20 um device with its own dark current, the supply has a 1 ohm source resistance and, where a row asks for it, a 50 mV 1 MHz square ripple with 2 ns edges, and each output is held at 0.9 V by a sense amplifier with 1 pF of column line.

### Detection margin in mismatch

The two mismatch benches print, beside each sample's pulse count, how far its own devices are from the threshold. On the 50 ms edge, edge_margin is the peak of the rectified differentiator current (the diode xdif on vdif) over the threshold current. In the flicker, flicker_margin is the threshold current over that peak. The threshold current is the saturation current of the threshold source (xsource), which it carries only while the stage is tripped, so a strong step of light after the counted window trips the stage and the current is read there. Both benches also print vpr's lowest level (vpr_min_v). Note that the stage compares the copy of the rectified current in its own mirror (xmirror), so the mismatch between that mirror and xdif is left out of both margins.

| Figure | Smallest of 20 samples | Point |
|---|---|---|
| edge_margin | 1.11 | 100 pA, rising |
| flicker_margin | 1.53 | 10 nA |
| vpr_min_v | 0.367 V | 100 pA, falling edge |

These come from `signoff sim signoff/pipdir.toml mc_edge --corner tt` and the same for mc_flicker, on the schematic.
### Double pulse and the classic detector
The double pulse bench records the hazard that the hold-off removes. Its reference is the classic temporal edge detector of "Pulse-Based 2-D Motion Sensors" (Section III, Fig. 1), built from kit devices in `benches/include/classic.spice` and used only in benches:
- an adaptive photoreceptor with C2 = 4 C1 and an expansive adaptive element of two antiparallel low-threshold nFET diodes, whose vpr rests near 0.95 V at 1 nA;
- a nonlinear differentiator: a five-transistor OTA (90 pA tail from pb_pr) driving an nFET and a pFET follower with a dead zone of about 0.5 V, the divider C3 = 4 C4 with C4 = 0.2 pF, and the added mirror M2 and M3 that folds the rising-edge current into M4, an nFET diode sized as xdif;
- a 2 pA standing current into the follower node, so that the OTA rests at the falling side of the dead zone and a slow falling edge gives one clean pulse.
On a falling 74% edge the first pulse follows the fall. The OTA then crosses the dead zone, which leaves a gap of 0.22 ms at 2 ms transit and 0.46 ms at 15 ms, and the recovery of the adaptive element fires a second pulse once the loop catches up with it. The second pulse shrinks as the edge slows, and at tt it is last seen at 15 ms transit (`doc/double_pulse_scan.md`), which is the transit of the bench. The classic output drives PIPDIR's `threshold_core` alone (two pulses) and the whole threshold stage (one pulse, the hold-off ending 8.5 ms after the second classic pulse). PIPDIR's own front end on the same light gives one merged pulse of 1.78 ms. The classic detector is judged at tt only. At ff_hot it fires twice on this edge as well (margin 10.2 ms). At ss_cold it fires once, because its vpr rests at 1.16 V, which leaves the OTA's tail no headroom at 1.62 V, and its adaptive element recovers too slowly when cold.
![Double pulse at tt](doc/double_pulse.png)

### Run time

`.ci/run` prints the run time of each bench from the logs that `signoff` keeps: ngspice's analysis time, which is elapsed time. The CI run above shared the 8 cores with `make ripple` (10 to 22 runs at once), so its times are longer than they would be alone; its wall time was 4117 s. A second CI run on the same configuration, alone on the machine, took 1522 s of wall time, and its runs added up to 42.0 minutes, 22.3 of them ripple_check.

| Bench | Runs | Minutes (CI run, shared machine) | Share |
|---|---|---|---|
| ripple_check | 1 | 58.6 | 45% |
| sign_50ms | 24 | 21.4 | 17% |
| mc_edge | 80 | 13.3 | 10% |
| mc_latency | 80 | 10.5 | 8% |
| bar | 6 | 9.1 | 7% |
| startup | 6 | 6.3 | 5% |
| row_function | 6 | 3.8 | 3% |
| mc_flicker | 40 | 3.5 | 3% |
| pr_step, iout, window, double_pulse, diff_loop, persist, pr_swing, power, pr_loop | 80 | 2.9 | 2% |
| all | 322 | 129.5 | |

The supply-ripple runs dominate. With one run a core, a sign_2ms run takes about 27 minutes (8.3 ms of ripple) and a flicker run 64 to 90 minutes (20 ms of ripple): ngspice lands on the four corners of every 1 us ripple cycle and restarts its step at a tenth of the last one after each, so it takes about 32 timepoints a microsecond for the row's 269 transistors. A whole run with both benches needs about 19 core-hours, against the plan's 270 to 360 CPU minutes, and doesn't end within CI's 120 minutes on 8 cores; so the two benches run in `make ripple` (`doc/ripple/` lists every run of 2026-12-20 with its minutes; those ran with 9 to 22 runs on the 8 cores, so they are longer than with one run a core), and CI runs one ripple point, which takes most of its time. `doc/failures.rst` notes what was tried to shorten the runs.

## Documents

- `doc/design_review.rst`: the cases found in the plan, their fixes and the rows that cover them.
- `doc/failures.rst`: designs that failed in simulation, with cause and fix, and the run time of the ripple benches.
- `doc/ripple/sign_2ms.md`, `doc/ripple/flicker.md`: the last run of `make ripple`.
- `doc/crossed_corners.md`: the last run of `make crossed`, the block benches at the crossings of supply, temperature, process and passives that the locked corners leave out.
- `doc/double_pulse_scan.md`: the transit scan of the double pulse bench at tt.
