# PIPDIR

PIPDIR is one axis of a direction-of-motion pixel for a focal-plane motion array, on SKY130 1.8 V devices. Each pixel turns a passing intensity edge into a single pulse, opens a facilitation window, and compares the order in which it and its right neighbour fire (facilitate, trigger and compare, "Pulse-Based 2-D Motion Sensors", Section IV-B). Under the 50 mV 1 MHz supply ripple, and on slow edges at 50 ms transit, the pulse can break near its start and rise again, so a counter on pulse or trig_out can see two pulses. The sign is unchanged. The output is a current of about 100 nA whose sign is the direction of motion and which holds for about 17 ms. A hold-off in the threshold stage blanks the stage for about 10 ms after each pulse, so the recovery pulse that the classic detector makes after a falling edge cannot trigger the wrong direction.

## Key parameters

Figures are worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C), from the CI run of 2026-12-21 on commit 995cf5d, whose transistor figures equal those of the CI run of commit b0cc6e4. Each says whether it comes from the extracted core, the schematic or the model.

| Parameter | Value | Condition |
|---|---|---|
| Supply, temperature, background | 1.62 to 1.98 V, 0 to 70 C, 100 pA to 10 nA | |
| Output current | 99.4 to 108.2 nA | triggered, into 0.6 to 1.2 V, both signs (schematic) |
| Persistence | 15.6 to 18.0 ms | output above half its level (schematic) |
| Sign at 2 ms transit | at least 98.7 nA in the edge direction | 74% edge, 50 mV 1 MHz supply ripple (extracted) |
| Pulse latency | at most 0.78 ms | after the crossing, 2 ms transit (extracted) |
| Pulse width | 0.17 to 0.30 ms | 20 mismatch samples at tt (schematic) |
| Hold-off | 10.2 ms | after the crossing, tt (schematic) |
| Threshold | 17 pA | rectified differentiator current |
| Power | 0.040 uW | one drawn core with its own drawn bias references, at 100 pA steady light, with no edge, tt (extracted) |
| Core | 72 MOSFETs, 16 MIM capacitors, 70.6 um x 75.2 um | bias block of 11 MOSFETs shared by a row |
| Model persistence | within 5.9% of the transistors' | Verilog-A model with parameters from the blocks at each corner (model) |

## Signals

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | photodiode cathode |
| fac_out | output | own facilitation, low while facilitated, to the left neighbour |
| trig_out | output | own pulse, active low, to the left neighbour |
| fac_in, trig_in | input | the same two signals from the right neighbour |
| iout | output | positive (out of the pixel) for rightward motion, held by the column sense amplifier |
| pb_pr, pb_thr, pb_fac, pb_diff | input | pFET bias lines: photoreceptor load, threshold source, facilitation leak, differentiator tail |
| nb_cas, nb_diff, nb_rect, nb_hold, nb_leak, nb_out | input | nFET bias lines: photoreceptor cascode and adaptation, differentiator follower sink, rectifier standing current, hold-off leak, direction leaks, output tail |

Each bias line comes from one diode-connected reference in `cells/bias.spice`, fed by a bench current and decoupled to its own rail.

| Line | Reference current | Current in the core |
|---|---|---|
| pb_pr | 0.9 nA | 90 pA photoreceptor load |
| pb_thr | 170 pA | 17 pA threshold, 34 pA one-shot release |
| pb_fac | 120 pA | 12 pA facilitation leak |
| pb_diff | 5 nA | 0.5 nA OTA tail |
| nb_cas | 0.25 nA | cascode gate, 2 x 110 pA adaptation tails |
| nb_diff | 1 nA | 2.3 nA follower sink |
| nb_rect | 340 pA | about 5 pA rectifier standing current |
| nb_hold | 300 pA | 30 pA hold-off leak, 0.3 nA pulse timer |
| nb_leak | 390 pA | 39 pA on each direction node and the window sense |
| nb_out | 10 nA | 100 nA output tail, 30 nA facilitation discharge during a pulse |

## Blocks

| Block | File | Design |
|---|---|---|
| Photoreceptor | `cells/photoreceptor.spice` | Delbrück adaptive photoreceptor, cascoded nFET input, MIM divider with a transient gain of 3, and an adaptive element of two unbalanced follower pairs whose sinh-shaped current is set by nb_cas |
| Differentiator | `cells/differentiator.spice` | five-transistor OTA with a pFET input pair driving one nFET follower with a standing sink current, so the loop has no dead zone; the capacitor current is rectified at the other plate and both signs are folded into one nFET diode (vdif) |
| Threshold | `cells/threshold.spice` | `threshold_core` (the two-transistor amplifier and two inverters of the classic stage) and the hold-off one-shot: a hit fills a hold node that a 30 pA leak empties in about 10 ms, a timer node drained through a 0.3 nA limit sets the pulse, and a Schmitt trigger reads the timer |
| FTC | `cells/ftc.spice` | facilitation MIM to VDD with a current-limited, clamped discharge and a window-end pull-up, two direction MIMs charged through series pFETs and discharged by nFET leaks |
| Output OTA | `cells/output_ota.spice` | nFET pair on vright and vleft, pFET mirror, 100 nA tail |
| Bias | `cells/bias.spice` | one reference per line, each decoupled to its own rail, shared by a row |

`cells/pixel.spice` joins the five blocks into the core, the netlist that LVS compares with the drawn core, and closes the photoreceptor and differentiator loops (nets vfb and vo), so that the loop benches can break them at a gate. `cells/row.spice` holds three cores and one bias block. The mismatch benches simulate the schematic core with its estimated wire loads (`benches/include/core.spice`), and the row benches the extracted one.

## Layout

One core is drawn by `layout/pixel.tcl`, a short Magic script that places five block cells, each drawn by its own script from the kit's device generators (`layout/photoreceptor.tcl`, `differentiator.tcl`, `threshold.tcl`, `ftc.tcl`, `output_ota.tcl`, with the drawing procedures they share in `layout/draw.tcl`). The bias block is a cell of its own (`layout/bias.tcl`), shared by a row. The photodiode lies outside the core, on the port pd. `make layout` draws both cells, writes their GDS in `build/layout/`, and extracts them (see below). No GDS is committed.

| Cell | Size | Area | Contents |
|---|---|---|---|
| pixel | 70.6 um x 75.2 um | 5,309 um2 | 72 MOSFETs and 16 MIM capacitors of the schematic, with dummies |
| photoreceptor | 24.0 um x 24.0 um | 576 um2 | 12 MOSFETs, 9 unit MIMs of the divider |
| differentiator | 36.0 um x 24.0 um | 864 um2 | 13 MOSFETs, 2 MIMs |
| threshold | 30.8 um x 18.0 um | 554 um2 | 26 MOSFETs, 2 MIMs |
| ftc | 59.6 um x 25.2 um | 1,502 um2 | 16 MOSFETs, 3 MIMs |
| output_ota | 14.0 um x 11.7 um | 164 um2 | 5 MOSFETs |
| bias | 65.0 um x 29.2 um | 1,898 um2 | 11 MOSFETs and 10 decoupling MIMs, one a row |

The blocks lie in three rows that follow the signal: photoreceptor and differentiator at the bottom, the output amplifier and the threshold stage (both mirrored) in the middle, and the FTC on top. VDD is strapped on metal2 down the left side and VSS down the right. The gaps between blocks carry the signal wires and keep the MIMs of neighbouring blocks 1.34 um apart (capm.11). Every port and the probed nets vpr, vdif, pulse, vleft and vright are labelled on metal2 in the top cell, and the facilitation node is the port fac_out.

The core misses the plan's 60 um by 60 um, at 1.47 times its area. Its 16 MIMs alone have 2,038 um2 of plate. The 22 um plates of the differentiator (0.97 pF) and the facilitation node (1 pF) set the height of their blocks, as the 3 x 3 divider array sets the photoreceptor's, and the MIMs of neighbouring blocks must keep 1.34 um apart. The miss is on the open list.

Matching follows the circuit's needs:

- The photoreceptor divider is a 3 x 3 array of equal 6 um unit MIMs, C1 in the middle column and C2 in the two outer ones, so both have their centroid at the array's centre.
- The output pair is one ABBA row of interleaved fingers, as is its pFET mirror, and the tail's ten units are drawn as a square of two fingers by five rows.
- Each stack of long leak devices (the threshold stage's hold-off leak and timer limit, the direction leaks and window sense on nb_leak, and the facilitation leak) has a dummy at each end, with its gate, source and drain tied to its rail.
- The FTC's nFET clamp diode sits in its own p-well over deep n-well, tied to its source, because body effect at 1.98 V would lengthen the facilitation window.

`signoff run signoff/pixel.toml` runs DRC on both cells with Magic's rules and KLayout's deck, LVS with netgen against `cells/pixel.spice` and `cells/bias.spice` (88 devices and 18 ports of the core match, and 21 devices and 12 ports of the bias block), the extraction of wiring capacitance (757 fF in the core, 480 fF in the bias block, no wire resistance), and the power row on the drawn core with its drawn bias block. Antenna and density rules are not run. In the CI run below it ends in SIGNOFF PASS. `make layout-plot` renders the core with KLayout into `doc/layout.png` (`layout/render.py`).

![Drawn core](doc/layout.png)

### Extracted netlists

Magic extracts each unit of a device drawn with m > 1, and each dummy, as a transistor of its own, which put the extracted row's supply-ripple runs at about 1.8 times the schematic's run time. `make layout` therefore joins the parallel devices of each extracted netlist into one device with m copies and their mean junction areas, leaves out the dummies (gate, source and drain on one net) and keeps every capacitor (`pipdir/netlist.py`, tested in `tests/test_netlist.py`). The pixel goes from 105 to 72 MOSFETs and the bias block from 84 to 11. Both sign-off configurations simulate these joined netlists, so every row bench that places the core (row_function, sign_2ms, sign_50ms, bar, startup, flicker and power) runs on extracted cores, and the block and mismatch benches run on the schematics.

## Results

The [datasheet](doc/datasheet.md) lists every row of both sign-off configurations with its worst figure, its corner and point, its view and its run, with the main curves. The CI run of 2026-12-21 (`.ci/run` on a clean clone of commit 995cf5d) ended in SIGNOFF PASS for both `signoff/pipdir.toml` and `signoff/pixel.toml`, with every planted fault caught. In short, with the worst over tt, ss_cold and ff_hot:

| Row of the specification | Limit | Worst | View |
|---|---|---|---|
| function_typical, function_corners: middle output in the edge direction, 10 ms transit | at least 50 nA | 100.5 nA | extracted |
| sign_2ms: 2 ms transit under 50 mV 1 MHz supply ripple | at least 50 nA | 98.7 nA | extracted |
| sign_50ms: 50 ms transit | at least 50 nA | 98.8 nA | extracted |
| one_pulse_per_edge: bar at 2 ms transit, without supply ripple | exactly 1 | 1 | extracted |
| flicker_no_pulse, flicker_iout: 10% 120 Hz flicker under ripple | 0 pulses, at most 5 nA | 0, 0.0053 nA | extracted |
| output_current: into 0.6 to 1.2 V | 75 to 125 nA | 99.4 to 108.2 nA | schematic |
| persistence | 10 to 30 ms | 15.6 to 18.0 ms | schematic |
| mismatch_fires, mismatch_silent: 20 samples at tt | every sample fires, none in flicker | met | schematic |
| power at 100 pA steady light, with no edge, tt | at most 0.7 uW | 0.040 uW | extracted |
| photoreceptor and differentiator phase margin | at least 45 degrees | 83.0, 88.3 degrees | schematic |
| startup_sign: edge 100 ms after a supply ramp | at least 50 nA | 100.5 nA | extracted |
| double_pulse_classic, double_pulse_removed: 26 ms falling edge, tt | 2 or more, then 1 | 2, then 1 | schematic |
| model_persistence: model against transistors | at most 15% | 5.9% | model |
| model_speed_range (stretch): 1 to 100 ms transit | at least 50 nA | 0 nA from 80 ms (70 ms at ff_hot) | model |

`signoff/pending` lists every open item with its reason: the stretch row model_speed_range, the core's area against the plan, CI's run time against the specification's aim, and the extra pulses that two of 100 mismatch samples give outside CI.

## Model

`model/pixel.va` is a Verilog-A model of one core with the core's 18 ports and continuous equations only, because OpenVAF compiles no event: a log photoreceptor with its transient gain and slow adaptation, the differentiator as a rectified derivative of vpr, the threshold and hold-off as logistic functions of capacitor states, the facilitation and direction nodes with their leaks, and a tanh-steered output current (`doc/model.md`). `make model` compiles it into `build/model/pixel.osdi`, which is never committed.

Two command benches of `signoff/pipdir.toml` run it at each corner. Each first simulates the blocks with the bias block through the corner's header and cell netlist and takes the model's parameters from them: the threshold current, the hold-off, facilitation and direction leaks, the tail current and the input level at which the output amplifier starves, the capacitances of the hold, facilitation and direction nodes and of the differentiating capacitor, the photoreceptor's transient gain and slope factor (`pipdir/model_params.py`).

- model_agree also runs the FTC and output amplifier under the persistence bench's stimulus, and the model under the same sequence at its ports, in both directions, and prints persist_err_pct, the larger error of the model's persistence against the transistors'. In the CI run it was 5.6% at tt, 5.9% at ss_cold and 5.4% at ff_hot, with the model about 5.5% short in both directions (datasheet, Model agreement).
- model_sweep runs a row of three model pixels over transit times from 1 to 100 ms, in both directions and polarities, at 100 pA and 10 nA, with the hold-off and without it (the classic stage), and writes every point to `model_sweep.csv` in its run folder. It prints the worst dir_na, which the stretch row model_speed_range judges. In the CI run the model holds the sign at 99.8 nA or more from 1 to 70 ms at tt and ss_cold and from 1 to 50 ms at ff_hot, and gives 0 nA beyond, where the facilitation window (62 to 79 ms in the transistor core) has closed, so the stretch row is missed. Without the hold-off the model loses the sign at 1 ms and weakens it at 2 ms (`doc/model.md`, Transit sweep).

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. `signoff run` applies it to a copy of the project, reruns the check that it names and requires that check to fail where the clean project passes.

| Fault | Slip | Caught by | In the CI run |
|---|---|---|---|
| tail_length | the output amplifier's tail drawn at l=1, not the l=4 of the nb_out reference | spec:output_current of `signoff/pipdir.toml` | caught: 224 to 283 nA at every point |
| direction_leak_length | the rightward direction leak drawn at l=2, not the l=8 of the nb_leak reference | spec:persistence | caught: 4.49 ms rightward at ss_cold, 70 C |
| direction_leak_length_model | the same patch, seen by the model, whose one leak current is taken from vright | spec:model_persistence | caught: 74 to 77% at every corner |
| mim_plate_tap | the FTC layout leaves out the tap from xcright's top plate to vright | lvs:pixel of `signoff/pixel.toml` (the GDS alone is redrawn) | caught: the plate is a net of its own |

## Logic

PIPDIR has no clocked logic, so no logic bench, reset test or digital flow is built.

## Tools and commands

The project needs ngspice (45), OpenVAF, Magic, netgen and KLayout, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and judges each figure against the specification's limits in `signoff/pipdir.limits.toml`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | runs the row at tt with a rightward and a leftward edge and writes `doc/row_function.png` |
| `make test` | runs the measurement tests (pytest) and `signoff run` on each configuration in `signoff/` |
| `.ci/run` | installs the packages, checks that the tools are on the machine, runs `make layout` and `make test`, prints the run time of each bench, the open items and the wall time |
| `make layout` | draws the core and the bias block in Magic, writes their GDS and extracts them into `build/extracted/joined/` (every simulation of the row needs it, and the targets that simulate run it first) |
| `make layout-plot` | renders the drawn core with KLayout into `doc/layout.png` |
| `make model` | compiles the Verilog-A pixel model with OpenVAF into `build/model/pixel.osdi`, which `make test` builds first |
| `make crossed` | runs each block's shortest bench at the four crossed corners of `benches/crossed.toml` (outside CI) and writes `doc/crossed_corners.md` |
| `make double-pulse-scan` | runs the double-pulse bench over transit at tt (outside CI) and writes `doc/double_pulse_scan.md` |
| `make double-pulse-plot` | runs the double-pulse bench at tt and writes `doc/double_pulse.png` |
| `make datasheet-plots` | draws the datasheet's plots into `doc/datasheet/` from a whole sign-off run (`RUN`, by default `build/signoff/pipdir`, where `.ci/run` leaves it, and `RUN_NAME` for the titles) |
| `make mismatch-100` | runs both mismatch benches at tt with 100 samples (outside CI) and writes `doc/mismatch_100.md` and `doc/datasheet/mismatch_margin.png` |

Both `make demo` and `make test` build the Python environment from `requirements.txt` in `build/venv` first. Each generated document is committed with its generator: `doc/row_function.png` (`pipdir/demo.py`, from three extracted cores at tt, made at commit b0cc6e4), `doc/layout.png` (`layout/render.py`), `doc/crossed_corners.md` (`pipdir/crossed.py`), `doc/double_pulse_scan.md` (`pipdir/double_pulse_scan.py`), `doc/double_pulse.png` (`pipdir/double_pulse_plot.py`), the plots in `doc/datasheet/` (`pipdir/datasheet_plots.py`, and `pipdir/mismatch.py` for the mismatch histograms) and `doc/mismatch_100.md` (`pipdir/mismatch.py`).

![Row at tt](doc/row_function.png)

## Benches

Every bench is a plain ngspice deck in `benches/`, and its figures are computed by a post script of the same name with the measurement module `pipdir/` from the waveforms that the deck writes. Stimuli follow the specification: a 74% edge ramps over a tenth of the transit time, the photodiode is the kit's 20 um by 20 um device with its own dark current, the supply has a 1 ohm source resistance and, where a row asks for it, a 50 mV 1 MHz square ripple with 2 ns edges, and each output is held at 0.9 V by a sense amplifier with 1 pF of column line. The supply-ripple benches are sign_2ms, on the row of three cores, and flicker, on one core with its bias block and its neighbour inputs held at VDD where a quiet neighbour holds them.

### Detection margin in mismatch

The two mismatch benches print, beside each sample's pulse count, how far its own devices are from the threshold. On the 50 ms edge, edge_margin is the peak of the rectified differentiator current (the diode xdif on vdif) over the threshold current. In the flicker, flicker_margin is the threshold current over that peak. The threshold current is the saturation current of the threshold source (xsource), which it carries only while the stage is tripped, so a strong step of light after the counted window trips the stage and the current is read there. Both benches also print vpr's lowest level (vpr_min_v). Note that the stage compares the copy of the rectified current in its own mirror (xmirror), so the mismatch between that mirror and xdif is left out of both margins.

| Figure | Smallest of 20 samples | Point |
|---|---|---|
| edge_margin | 1.37 | tt, 100 pA, 50 ms transit, rising edge |
| flicker_margin | 1.20 | tt, 10 nA |
| vpr_min_v | 0.358 V | tt, 100 pA, 50 ms transit, falling edge |

These come from the CI runs of commits b0cc6e4 and 995cf5d (equal figures), on the schematic core with its estimated wire loads (`benches/include/core.spice`). The CI run of commit 57314af, before the core moved into that file, gave 1.36, 1.27 and 0.357 V. We have not traced what lowered flicker_margin. With 100 samples (`make mismatch-100`, `doc/mismatch_100.md`) the smallest margins are 1.317 and 1.187, yet sample 54 fires twice in the 10 nA flicker and samples 54 and 99 fire a second time on the 50 ms edge just after the hold-off ends. At rest the rectifier's standing current puts 7.8 to 14 pA into xdif against thresholds of 9.5 to 17.1 pA, and sample 54's threshold mirror carries 1.28 times that current, so the stage sits at its trip point (datasheet, Mismatch). This stands on the open list, not fixed.

### Double pulse and the classic detector

The double-pulse bench builds the classic temporal edge detector of "Pulse-Based 2-D Motion Sensors" (Section III, Fig. 1) from kit devices as a bench reference (`benches/include/classic.spice`): the adaptive photoreceptor with its expansive element and the nonlinear differentiator with its two followers and the mirror that folds rising-edge current into the falling-edge path. Its output current feeds PIPDIR's own threshold stage twice, as `threshold_core` alone and as the whole stage with the hold-off, on a falling 74% edge at 26 ms transit, the transit at which the classic detector first fires twice at tt (`doc/double_pulse_scan.md`). PIPDIR's own front end on the same light gives one merged pulse of 3.0 ms without the hold-off.

![Double pulse at tt](doc/double_pulse.png)

### Run time

`.ci/run` prints the run time of each deck bench from the logs that `signoff` keeps: ngspice's analysis time, which is elapsed time, so with eight runs side by side it is longer than a run alone. The two command benches of the model are not in that table. The CI run of commit 995cf5d took 6,785 s (113 minutes) of wall time on 8 cores, and its deck runs add up to 863.7 minutes. The CI run of commit b0cc6e4 ran the same decks on the same netlists in 4,380 s (73 minutes, 560.2 run-minutes). The decks, netlists and figures of both runs are identical, yet each sign_2ms run took 1.4 to 1.8 times as long, so the difference lies in the machine, not in the project. We have not traced it further.

| Bench | Runs | Minutes | Share | One run, eight side by side (CI run of commit 995cf5d) |
|---|---|---|---|---|
| sign_2ms | 24 | 724.6 | 84% | 1,851 to 1,932 s at tt, 1,735 to 1,862 s at ss_cold, 1,720 to 1,800 s at ff_hot |
| flicker | 6 | 94.4 | 11% | 914 to 992 s |
| sign_50ms | 32 | 21.7 | 3% | |
| mc_edge | 80 | 5.0 | 1% | |
| bar | 6 | 4.5 | 1% | |
| startup | 6 | 4.4 | 1% | |
| mc_latency | 80 | 3.7 | 0% | |
| the other 12 deck benches | 128 | 5.4 | 1% | |
| all decks | 362 | 863.7 | | |
| model_agree, model_sweep | 3 each | 5.9 | | 14 to 40 s for model_agree and 81 to 111 s for model_sweep at each corner, block simulations for the parameters included, from the times of their files |
| planted faults | 3 | 47 s of wall time | | each reruns its one row at every corner on a copy of the project |

A ripple cycle costs about 30 timepoints whatever the circuit, and each timepoint costs the whole circuit's device evaluation, so the supply-ripple benches cost their cycles times their MOSFETs. In a single-core run at tt, ngspice resolved the falling edge of each cycle in four steps and then restarted its step at a tenth of the last one, but took the rising edge in one step of about 33 ns, with no timepoint at the end of the rise. Magic extracts every unit and dummy as a device of its own, so the extracted netlists are simulated with their parallel devices joined (see Layout). The budget for the whole CI run was 90 minutes on 8 cores with the extracted row. It took 73 minutes in the CI run of commit b0cc6e4 and 113 minutes in that of commit 995cf5d, with the machine slower. The specification's own aim of 30 minutes is not met, because the 24 sign_2ms runs alone take three waves of eight runs, 55 to 95 minutes of wall time on 8 cores.

| Step | sign_2ms wave (8 ss_cold runs side by side) | Whole CI run |
|---|---|---|
| First row (269 MOSFETs in the row) | 2,022 s, runs of 1,758 to 2,008 s | about 117 minutes, projected from the wave |
| Leaner one-shot and shared differentiator bias (224 MOSFETs) | 966 s, runs of 922 to 964 s, with two other simulations on the machine | |
| With the current-limited facilitation discharge (227 MOSFETs), schematic | | 56 minutes, measured in CI (commit 57314af) |
| With 30% for extraction | | 73 minutes, projected |
| Three extracted cores with joined devices (227 MOSFETs, as on the schematic) | runs of 954 to 987 s, in CI | 73 minutes, measured in CI (commit b0cc6e4) |
| The same, with the model benches and planted faults, machine slower | runs of 1,735 to 1,862 s, in CI | 113 minutes, measured in CI (commit 995cf5d) |

## Documents

- `doc/design_review.rst`: the cases found in the plan and in the review of the first row, their fixes and the rows that cover them.
- `doc/failures.rst`: designs that failed in simulation, DRC or LVS, with cause and fix.
- `doc/crossed_corners.md`: each block's shortest bench at the crossed corners.
- `doc/double_pulse_scan.md`: the classic detector's pulses over transit.
- `doc/datasheet.md`: the datasheet, with every row, its worst figure and its run, and the main curves.
- `doc/model.md`: the Verilog-A pixel model, its parameters and its transit sweep.
- `doc/mismatch_100.md`: both mismatch benches with 100 samples at tt.
