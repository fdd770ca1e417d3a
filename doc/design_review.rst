Design review of the plan
=========================

The plan was read by reviewers who had no part in it, each hunting one kind of
failure, and later once more by a second reader (cases 11 and 12). Each finding below
is a case that breaks the plan as first written, found by reading and hand
arithmetic. Case 11 was then checked in simulation before the differentiator
was designed, and case 12 by the mismatch run that now covers it. The table gives its severity, what was
changed, and the row or run that now covers it. A row name is a row of
``signoff/pipdir.toml`` or of the locked limits that it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The photoreceptor's resting level drops by about 0.25 V from ss_cold to
       ff_hot and 0.1 V more from a 10 nA to a 100 pA start. At a transient
       gain of 5 to 6, a falling 74% edge at ff_hot and 100 pA clips vpr at the
       bottom, and a rising edge at ss_cold and 10 nA passes VDD.
     - high
     - Transient gain of 3 to 3.5, a pFET-input differentiator, and the swing
       budgeted at both corners.
     - ``pr_swing_top`` and ``pr_swing_bottom`` (bench ``pr_swing``),
       ``sign_2ms`` and ``sign_50ms`` at polarity -1
   * - 2
     - The differentiator's feedback follower has a pole of about 1.3e3 rad/s
       at the threshold current. A 10 nA OTA into 30 fF leaves about
       2 degrees of phase margin.
     - high
     - The follower always carries a standing current, which moves its pole
       far above the OTA's crossover (case 11).
     - ``differentiator_phase_margin``
   * - 3
     - With a fast OTA the falling-edge pulse and the recovery pulse merge into
       one pulse of 2 to 4 ms, which at 2 ms transit overlaps the neighbour's
       facilitation and charges vleft.
     - high
     - A slow OTA reopens the gap between the two classic pulses, and the
       hold-off outlasts the end of the second one.
     - ``double_pulse_classic``, ``double_pulse_removed`` and
       ``holdoff_outlasts_classic`` (bench ``double_pulse``, with the classic
       detector as a bench reference), ``sign_2ms``
   * - 4
     - A stray pulse when the power-up blanking ends facilitates every pixel
       for up to 200 ms, so the start-up edge at 100 ms finds C still
       facilitated.
     - high
     - Facilitation window of 60 to 85 ms, and power-up blanking that outlasts
       the photoreceptor's settling at ss_cold.
     - ``startup_sign``, and ``startup_unfacilitated`` on the facilitation
       nodes at the edge (bench ``startup`` also prints the pulses before the
       edge)
   * - 5
     - The detection window ignored the photodiode's dark current, which at
       70 C turns a 74% edge at 100 pA into a 62% one (peak log slope 660 per
       second).
     - medium
     - Threshold near a log slope of 220 per second, about a factor of 3 from
       both the worst edge and the flicker.
     - ``sign_50ms``, ``flicker_no_pulse``, ``mismatch_fires``,
       ``mismatch_silent``
   * - 6
     - At 45 degrees of photoreceptor phase margin at 26 pA, the overshoot
       after a 2 ms falling edge fires the bipolar differentiator again.
     - medium
     - Aim for 70 degrees at 26 pA.
     - ``pr_step_overshoot`` (bench ``pr_step``), ``sign_2ms`` and
       ``one_pulse_per_edge`` at 100 pA
   * - 7
     - A capacitive divider tap in the differentiator couples only to a gate
       and two MIMs, so its charge is undefined after power-up.
     - medium
     - One feedback capacitor, or a DC path far below the threshold current on
       every such node.
     - every bench's operating point, ``startup_sign``
   * - 8
     - The run-time estimate took the low end of every range.
     - medium
     - Budget on 270 to 360 CPU minutes, and record the CI time. The budget
       still failed: a full run needed about 19 core-hours, 90% of it in the
       supply-ripple benches (``doc/failures.rst``). Those run in
       ``make ripple``, recorded in ``doc/ripple/``, and their rows stay open.
     - the run time of each bench in the README, ``ripple_sign_check`` in CI
   * - 9
     - The photoreceptor's cascode had no bias line, so no reference in the
       power count and no decoupling under the ripple.
     - low
     - nb_cas added, decoupled to VSS and counted in power.
     - ``power``, ``flicker_no_pulse``
   * - 10
     - The plan allowed high-threshold nFET switches, which the kit does not
       have at 1.8 V.
     - low
     - Long nfet_01v8 switches and long or pfet_01v8_hvt pFET switches.
     - ``persistence`` at ff_hot and 70 C, ``sign_50ms``
   * - 11
     - At the 220 per second threshold the follower pole equals G n 220, about
       1000 rad/s for any capacitor. At the planned 0.5 V/ms slew the loop
       crosses near 2600 rad/s with about 21 degrees, and a slew low enough
       for 45 degrees makes the dead zone take 2.5 to 10 ms to cross, too slow
       for a 2 ms transit.
     - high
     - The complementary follower pair is replaced by one nFET follower with a
       standing 2.3 nA sink, so the loop has no dead zone and its follower
       pole sits near 14 kHz. The capacitor current is read at the other
       plate by a rectifier outside the loop, which folds the rising-edge
       current into the falling-edge path. The OTA (0.5 nA into 0.29 pF)
       crosses near 3 kHz with 88 degrees, and a pulse follows the crossing
       of a 0.2 ms ramp by 0.3 to 0.7 ms. The plan's slew budget of 0.5 V/ms
       served the old follower pole and no longer applies.
     - ``differentiator_phase_margin``, ``pulse_latency`` and
       ``latency_spread`` (bench ``sign_2ms``), ``sign_2ms``
   * - 12
     - The latency spread was bounded at 0.3 ms in mismatch, but every sign
       bench used identical pixels and the mismatch benches only counted one
       pixel's pulses. With B's tail current 10 mV weak and C's 10 mV strong,
       B's dead-zone crossing took 2.7 ms and C's 1.5 ms, so at 2 ms transit
       B's pulse overlapped C's facilitation and charged vleft as well.
     - high
     - The dead zone is gone (case 11), so the latency no longer hangs on a
       tail current. A mismatch run on a 74% edge at 2 ms transit prints each
       sample's latency and pulse width.
     - ``mismatch_latency_spread`` and ``mismatch_pulse_width`` (bench
       ``mc_latency``)

Review of the first row
=======================

The landed row was then read as a design review reads it: every cell, the row
and supply-ripple benches, the CI log of a clean clone and the row's waveforms
at tt, with short ngspice runs to time the ripple. The plan's changes that
followed (flicker on one core, the classic detector as a bench reference, the
drawn core's configurations) were read once more by one reader who worked
cases by hand (cases 13 to 19). The changed core (the leaner one-shot, the
shared differentiator bias lines, flicker on one core) was then read by one
more reader who had no part in it and had only the specification and the
changed design, and who showed each finding with a hand calculation or a short
ngspice run (cases 20 to 23). No requirement or locked limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The three supply-ripple rows ran outside CI. A ripple cycle costs about
       30 timepoints and each timepoint costs the whole circuit's device
       evaluation, so the two benches on the row needed about 19 core-hours,
       and SIGNOFF PASS was out of reach.
     - high
     - Flicker runs on one core with its bias block, the threshold stage's
       one-shot is rebuilt with 26 instead of 36 MOSFETs, and the
       differentiator's tail mirror and rectifier replica move into the
       shared bias block. The whole run is budgeted as a makespan from a
       measured wave of eight ss_cold runs.
     - ``sign_2ms``, ``flicker_no_pulse`` and ``flicker_iout`` in CI, and the
       README's run-time table
   * - 14
     - double_pulse_classic counted PIPDIR's own front end, which merges the
       classic detector's two pulses into one of 1.66 ms, so the row could
       not be met. With the hold-off taken out, or its leak made three times
       stronger, double_pulse_removed still counted 1, so no row needed the
       hold-off.
     - high
     - The classic photoreceptor and differentiator are built as a bench
       reference and feed PIPDIR's own threshold stage with and without the
       hold-off. A project row holds the hold-off's end after the end of the
       classic second pulse, and PIPDIR's merged width is printed.
     - ``double_pulse_classic``, ``double_pulse_removed``,
       ``holdoff_outlasts_classic`` (bench ``double_pulse``)
   * - 15
     - abstol was ngspice's default of 1 pA, as large as the 12.5 pA
       facilitation leak, and device bypass at that tolerance had already
       changed a result.
     - medium
     - abstol is 1e-15 for every bench. Over 200 ripple cycles of the row it
       took 16.1 s against 16.2 s at 1 pA, and every bench was run again.
     - every row
   * - 16
     - pr_swing_bottom had 8.5 mV of margin at ff_hot, and no run looked at
       vpr's lowest level in mismatch or at the crossed corners.
     - medium
     - The mismatch benches and the crossed-corner runs print vpr's lowest
       level. It stays above 0.18 V in every run (doc/crossed_corners.md).
     - ``pr_swing_bottom``, ``mc_edge`` and ``mc_flicker`` (vpr_min_v),
       ``make crossed``
   * - 17
     - XSPICE's square source has no delay and rests at its low level, so as
       a plain swap it put ripple on every bench or left VDD 25 mV low. Gated
       by a multiplier it still forced a timepoint at every edge, and started
       through its control input it ran a whole ss_cold sign_2ms run slower
       than the PULSE source (1,323 s against 1,208 s).
     - medium
     - The square source is dropped and the PULSE source stays.
     - the README's run-time table
   * - 18
     - Per-run budgets of 12 and 10 minutes need about 35 fewer MOSFETs a
       core, and eight runs side by side are slower than one alone, which can
       push ss_cold runs past signoff's 30-minute default.
     - medium
     - The makespan is budgeted from a wave of eight ss_cold sign_2ms runs
       side by side, the ripple benches carry ``minutes`` and are listed
       first.
     - the README's run-time table
   * - 19
     - With the drawn core as the only listed cell, LVS finds none of the five
       blocks, the power bench finds no bias block, and cvb, an ideal 10 fF
       capacitor inside differentiator.spice, fails LVS.
     - medium
     - The five blocks are listed beside the core with no layout, the bias
       block is drawn as a cell of its own, so that the power row simulates
       drawn references, and cvb moves into the benches that use the
       differentiator on its own.
     - ``lvs`` and the power row of ``signoff/pixel.toml``
   * - 20
     - With the leaner one-shot the mismatch draws fell on other devices, and
       3 of the 80 mc_edge runs gave no pulse on a rising 74% edge at 50 ms
       transit: the rising edge's peak cleared the 26 pA threshold by about
       2 sigma of the core's mismatch (vdif sigma 5.8 mV, about 17% in
       current).
     - high
     - The threshold reference went from 260 to 170 pA (17 pA a core), which
       puts the trip point between the edge and flicker peaks. The mismatch
       benches print each sample's margin.
     - ``mismatch_fires``, ``mismatch_silent`` (edge_margin and
       flicker_margin of ``mc_edge`` and ``mc_flicker``)
   * - 21
     - A rising 74% edge at 50 ms transit and 100 pA was missed at 70 C below
       1.98 V (tt and ff at 1.62 V, ff at 1.8 V): the rectifier's standing
       current now comes from a fixed reference on nb_rect, which does not
       rise with temperature as the per-core feed did, and the peak fell to
       25.2 pA against the 26 pA threshold.
     - high
     - The 17 pA threshold of case 20 covers it (99.8 nA at ff, 1.62 V,
       70 C). The locked corners never pair heat with a low supply, so a
       project row holds that crossing.
     - ``sign_50ms_hot_low_supply``
   * - 22
     - At the end of each hold-off the timer node crawls through the Schmitt
       trigger's upper trip point at about 0.6 V/ms, and the minimum-length
       stack carried up to 49 uA at tt and 88 uA at ff_hot for about 1 ms:
       20 to 51 nC a hold-off cycle, against 1.6 to 5.9 nC before, so 20
       events a second would cost the whole 0.7 uW. The power bench, in
       steady light, could not see it.
     - medium
     - The Schmitt trigger's outer nFET is long (l=8), which limits that
       current to under 6 uA: 3.0 nC a cycle at tt and 8.7 nC at ff_hot in
       the reader's deck. The pull-up side stays short, because a long one
       let blank lag VDD at power-up and fired every pixel once during the
       supply ramp (startup_quiet, ff_hot).
     - review_runs deck of the reader (supply charge of one hold-off cycle),
       ``startup_quiet``
   * - 23
     - The records that signoff/pending cited for the supply-ripple rows were
       made before the one-shot and the bias lines changed.
     - low
     - The supply-ripple benches run in CI on the changed core, and their rows
       left signoff/pending.
     - ``sign_2ms``, ``flicker_no_pulse``, ``flicker_iout``, ``pulse_latency``,
       ``latency_spread``
   * - 24
     - README and datasheet stated one pulse per edge, hold-off charge, power
       and mismatch margin beyond the conditions their benches run: no ripple,
       fast edges, a stand-in differentiator, steady light, tt.
     - low
     - Conditions stated; circuit unchanged.
     - no row
