Design failures
===============

Each note is a design that did not work in simulation, why, and what replaced
it. The notes are grouped by block, in the order in which they were met.

Photoreceptor
-------------

Mirror ratios set by width
   A load of w=0.42 mirrored from a reference of w=4.2 gave 1.2 nA instead of
   100 pA, because the current per micrometre of pfet_01v8 changes about ten
   times between W=1 and W=8. Every ratioed mirror is now built from units
   equal to the pixel device, with the reference as ``m`` units.

Cascode in triode
   The first cascode left the input device's drain at 33 mV, in triode. A
   short, narrow cascode then could not carry the load current, and the
   operating point latched with vpr at 1.14 V. The cascode was sized so that
   the input device's drain sits near 2.7 UT at every corner.

Leakage of the default gmin
   ngspice's default gmin of 1 pS leaks about 0.5 pA at every junction, as
   much as the adaptive element carries. vpr moved by 40 to 50 mV and the
   slope of slow edges fell by 20 to 25%. gmin is set to 1e-14 S in the
   sign-off configuration for every bench.

Diode-connected adaptive element
   At 0.15 V its current ran from 12 fA at ss_cold to 10 pA at ff_hot, about
   800 times. No size gave a visible recovery at tt and kept the gain on 5 ms
   ramps at ff_hot. It was replaced by two unbalanced follower pairs whose
   sinh-shaped current is scaled by the nb_cas reference, not by a threshold
   voltage.

Current-limited follower as the adaptive element
   Robust over corners, but it cost 12 to 16 degrees of phase margin at 26 pA
   (61 instead of 77 degrees), so it was dropped.

Swing window
   The resting level spreads by 0.38 V over corners and backgrounds, and the
   two edges add 0.17 and 0.16 V, more than fits between the photoreceptor's
   own floor and the top of the differentiator's input range. Long devices cut
   the spread from 0.41 V. The remaining margin was split, with the top at
   0.904 V (ss_cold) and the bottom at 0.189 V (ff_hot).

Overshoot read on a drifting node
   Adaptation makes vfb drift by about 1% of a small step, which read as 1.6%
   overshoot where the damping gives about 0.2%. The step bench now measures
   against a line fitted to the settled drift.

Differentiator and threshold stage
----------------------------------

Complementary follower pair
   With the plan's nFET and pFET followers and a 0.5 V/ms OTA, the loop had 23
   degrees (rising) and 26 degrees (falling) at the threshold current, and the
   dead zone was about 1.0 V. The pFET follower also needs 0.75 to 0.9 V of
   gate drive at 0.1 to 1 nA, so at 1.62 V the capacitor node could only move
   in a window of about 0.17 V. The loop now has one nFET follower with a
   standing 2.3 nA sink, so it has no dead zone, and the capacitor current is
   read at the other plate by a rectifier outside the loop.

Rectifier standing current too small
   With 1.6 pA of standing current the rectifier's band swallowed most of a
   slow edge, and the pulse came 1.1 to 1.8 ms after the crossing. About 5 pA
   and smaller inverter gates brought the latency to 0.28 to 0.62 ms.

Matching against speed
   Small mirrors gave a trip current spread of 30%. Mirrors of 16 um2 halved
   it but slowed the chain to 1.8 ms of latency. Large devices are used only
   where the node speed does not matter, for a spread of 15%.

Schmitt-trigger hold-off
   The hold node's Schmitt trigger rang under trapezoidal integration and cut
   the hold-off to 4.4 ms at ss_cold.

Latch-based hold-off
   A latch in the pulse path went metastable or flipped on its own at 10 to
   20 us steps, even with Gear integration, and gave missing or extra pulses.
   The stage now keeps every state on a capacitor node (hold, pulse width),
   with no bistable gate pair. The fast path on the width node first flipped
   within one step, and limiting its current to 0.45 nA cured that. A release
   order that first gave a spurious pulse was fixed by moving the trip points
   apart (pulse gate near 0.5 V, free_b between 0.85 and 1.4 V).

Threshold too high for slow rising edges
   With the leaner one-shot the mismatch draws fell on other devices, and 3
   of the 80 mc_edge runs gave no pulse (rising edge at 50 ms transit,
   sample 11 at 100 pA and 10 nA, sample 19 at 100 pA). The rising edge's
   peak reached the 26 pA threshold with only about 9 mV to spare on vdif
   (1.3 times in current) at the median, while the flicker peak stayed
   36 mV below it (2.8 times). The differentiator loop bench shows why: at
   the 220 per second log slope the rising capacitor current is only 7 to
   13 pA, against 16 to 20 pA falling. The threshold reference went from
   260 pA to 170 pA (17 pA a pixel), which puts the trip point near the
   middle of the 45 mV between the two medians. The one-shot's release load
   became two threshold units, so the hold-off keeps its length.

Feedback on the timer node
   The first lean one-shot drained its timer node (free) through a 0.3 nA
   limit and a bypass that free's own inverter switched on, to end the pulse
   on a fast edge. At the 40 us steps of the row benches the bypass and the
   inverter acted as a latch that flipped within the first step, so free was
   empty before the hold node was full (0.58 V), the set switch opened and no
   pulse came (bar at tt: pixel A silent at 100 pA, C silent at 10 nA).
   Limiting the bypass to 0.3 nA stopped the flip, but the pulse gate then
   crossed its trip point on free at 3 to 6 mV/us under the 50 mV ripple and
   gave two extra pulses of about 0.3 us at the end of the pulse. The drain
   now stays limited, with no feedback on free, and a Schmitt trigger with
   about 0.45 V of hysteresis reads it: one clean pulse of 0.20 ms under
   ripple at tt.

Loop bench at the threshold current
   With the whole threshold stage on vdif, the operating point at the
   threshold current had no unique solution, because the stage sat at its trip
   point. The loop bench loads vdif with the amplifier and inverters only.

Classic second pulse not reproduced
   After a fast falling 74% edge the photoreceptor recovers by only about
   0.12 V (transient gain 3), and the differentiator, which has no dead zone,
   follows the recovery at once. The classic stage's response to the edge and
   to the recovery then merge into one pulse of 1.66 ms at tt and 1 nA, where
   the specification records two pulses. This merged pulse is the hazard of
   the plan's case 3, and PIPDIR's fixed 0.15 ms pulse and hold-off remove it,
   but the classic row counts separate pulses and stays open. A rectifier
   standing current of 13 pA instead of 5 pA, and nb_cas references of 0.5 and
   1 nA instead of 0.25 nA (faster adaptation), still gave one pulse (1.3 to
   1.7 ms wide).
   The classic detector of "Pulse-Based 2-D Motion Sensors" (Section III) is
   now built from kit devices as a bench reference (benches/include/
   classic.spice) and feeds PIPDIR's own threshold stage in the double-pulse
   bench.

Classic reference: photoreceptor level
   With an input device of w=1 l=4 and a feedback device of w=2 l=2, the
   classic vpr rested at 0.77 V, a falling edge pulled the follower node to
   0.37 V and the pFET follower ran in triode against vdif. Long, narrow
   input and feedback devices (w=0.5 l=20) raise vpr to 0.95 V. At w=0.42
   l=20 nfet_01v8 fails its parameter check in the ss model bin (negative
   Pclm) and the ss_cold operating point came out as NaN.

Classic reference: adaptive element
   An element of w=16 l=0.5 put its gate capacitance across C1 and cut the
   transient gain from 5 to about 3, so the recovery was too small to fire.
   Two antiparallel lvt diodes of w=4 l=0.5 give a gain of about 4.

Classic reference: differentiator
   With a fast OTA and no standing current, the catch-up at the start of a
   slow falling edge fired a pulse of its own, and ringing at low current
   split the first pulse, so two or three pulses came at 17 to 20 ms transit
   and one at 2 ms, the reverse of the classic trend. A 2 pA standing current
   into the follower node holds the OTA at the pFET follower's conduction
   edge. A 9x9 or 12x12 um MIM on the OTA output damped the loop but gave no
   second pulse at any transit, and an lvt nFET follower left a dead zone of
   only about 0.4 V, so at 2 to 3 ms transit the gap between the pulses was
   30 to 60 us and the stage did not fall between them. An svt nFET follower
   and a 4x4 um MIM give gaps of 0.22 to 0.46 ms.

Extra pulses in 100 mismatch samples
   CI's 20 samples hold both mismatch rows, but in 100 samples at tt (make
   mismatch-100, doc/mismatch_100.md) sample 54 fires twice in the 10 nA
   flicker, and samples 54 and 99 fire again about 11.2 ms after their first
   pulse on the 50 ms edge, just after the hold-off ends. At rest the
   rectifier's standing current puts 7.8 to 14 pA into xdif at 100 pA, against
   a threshold source of 9.5 to 17.1 pA (a run of mc_edge with 55 samples at
   tt, 100 pA, rising, which repeats sample 54). In sample 54 the stage's own
   mirror (xmirror) carries 1.28 times the current of xdif, so 13.0 pA at rest
   sits at the 16.8 pA trip point. When the hold-off ends, the adaptation's
   slow recovery adds 0.8 pA, and the stage fires again. The detection margins
   take the current of xdif and leave the mirror out. A smaller standing
   current would lengthen the latency, which the comments of the rectifier
   note. Neither case is fixed. It stands on the open list.

FTC
---

Facilitation ramp from VSS
   Discharged to VSS, the facilitation window ended at about 70 ms at ss_cold
   and after 95 ms at ff_hot, because the gate drive at which the switch still
   charges the direction node in 0.1 ms spans 0.78 to 1.34 V over the corners.
   A clamp of a pFET and an nFET diode now holds fac about 1.6 V below VDD
   during the pulse, so the window ends at a fixed VDD - fac.

Clamp switch at the VDD end
   The diodes' gate capacitance followed fac through subthreshold leakage when
   hot, which made the window 9% longer at 70 C. The switch moved to the fac
   end, as an nFET gated by pulse.

Slow close of the window
   At tt a 1 ms trigger 85 ms after the facilitating pulse still charged vright
   to 1.29 V, because the switches took about 20 ms to turn off along the slow
   ramp. A window-end circuit (an hvt sense device on fac and an hvt pull-up)
   now snaps fac to VDD about 4 ms after the switches stop charging. An svt
   sense device tripped about 14 ms late.

Current-limited discharge
   A discharge mirrored from nb_leak gave 5 nA where about 50 nA was needed,
   and its gate swing kicked the shared line. It was replaced by the clamp.

Persistence read from the charging spike
   The output's ±0.9 uA spike while the direction node charges was taken as
   the peak, and persistence read about 1e-5 ms. The held level is now the
   largest 0.5 ms mean after the output has settled.

Clamp drop growing with the supply
   At the crossed corners the facilitation window closed 88 to 93 ms after
   the pulse at 1.98 V with high capacitance (facilitation_closed missed,
   1.99 V) and 57 to 62 ms at 1.62 V with low capacitance. The clamp's drop
   was 1.555 V at 1.62 V and 1.747 V at 1.98 V, because the discharge
   current grew with VDD and the nFET diode's body effect with its source
   voltage. The locked corners pair high supply with low capacitance, so
   there the two effects cancelled. The discharge is now limited to 30 nA by
   three nb_out units, and the nFET diode sits in its own p-well tied to its
   source. The window closes 61.6 to 79.4 ms after the pulse at all seven
   corners (doc/crossed_corners.md).

Two pFET clamp diodes
   Two pFET diodes, each with its n-well on its source, made the window
   independent of VDD, but their drop fell by about 4.5 mV/K against about
   2 mV/K for the threshold of xsense, so the window was 20% shorter at 70 C
   (68 against 54 ms at tt). Higher current density lowers the temperature
   coefficient, but two pFET drops then exceed the 1.6 V of headroom at
   1.62 V. An svt and an lvt pFET diode fit the headroom, but the lvt
   spread of about 90 mV made the window 22% longer at ss than at ff.

Discharge of one or two units
   10 nA needs 0.13 ms to take 1 pF down by 1.5 V, longer than the shortest
   pulse, and 20 nA reached the clamp only just within 0.1 ms at high
   capacitance. Three units reach it in 80 us.

Row
---

One-shot through a 50 us step
   After the FTC change, sign_50ms at ff_hot (rightward, 100 pA, falling)
   printed two pulses for pixel B and row_function at ff_hot two for pixel
   A. Within one 50 us step of the solver the Schmitt trigger half flipped
   and recovered, and the pulse gate's inner node reached 4.4 V, which no
   circuit can do. With the longest step at 40, 20 or 10 us the same decks
   give one pulse. The row benches now take steps of at most 20 us, which
   doubled a sign_50ms run (16 to 33 s).

Operating point of the row at ss_cold
   With gmin at 1e-15 S, the row's operating point at ss_cold and a 2.6 nA
   start failed, and ngspice fell back to a transient operating point. That
   left the hold-off of the first pixel blanking at t = 0, so the first edge
   at 5 ms gave no pulse (sign_50ms, ss_cold, 10 nA, rising, leftward). At
   1e-14 S the operating point converges, and the leakage of 5 fA a junction
   is far below every current in the pixel.

Simulation
----------

Run time of the supply-ripple benches
   A full sign-off run of the first row needed about 19 core-hours, against
   the plan's 270 to 360 CPU minutes, and did not end within CI's 120
   minutes on 8 cores. With one run a core, the 24 runs of sign_2ms (about
   27 minutes each, 8.3 ms of ripple) and the 6 of flicker (64 to 90
   minutes, 20 ms of ripple, on the row) took about 90% of it. A ripple
   cycle costs about 30 timepoints and each timepoint the whole circuit's
   device evaluation. A square built as a behavioural source, with no
   breakpoints, ran in 4 timepoints a cycle but put no point on any edge, so
   the 2 ns edges were not simulated, and XSPICE's square model took as many
   steps as the pulse source. Eight ss_cold sign_2ms runs side by side took
   2,022 s, against 20 to 21 minutes for one run alone. Flicker now runs on
   one core with its bias block, the one-shot has 26 instead of 36 MOSFETs
   and the differentiator's bias devices moved into the bias block: the same
   wave took 966 s, and the whole CI run 56 minutes.

Extracted row twice as slow
   Magic extracts every finger and every unit of an m-fold device as a
   device of its own, so the extracted core had 105 MOSFETs against the
   schematic's 72 (with the six dummies), and the bias block 84 against 11.
   A sign_2ms point at ss_cold (leftward, 100 pA, rising) took 1,590 s on
   the extracted row against about 900 s on the schematic, which would have
   put CI past its 120 minutes. ``make layout`` now joins the parallel
   devices of Magic's netlists into devices with m copies and their mean
   junction areas (pipdir/netlist.py), leaves out the dummies, keeps every
   capacitor, and the sign-off simulates those netlists.

Device bypass
   ngspice's device bypass made the ripple benches 1.3 times faster over a
   whole run, but it changed the result: at tt, 1 nA, rightward and rising,
   pixel B's vpr differed by 8 mV before its crossing and B gave no pulse. The
   bypass tolerances include the absolute current tolerance of 1 pA, as large
   as the pixel's smallest currents. With a 1 fA tolerance the gain fell to
   about 1.2. Bypass is not used.

Layout
------

Instance names shared between blocks
   magic::gencell finds an instance name in every loaded cell, so a device
   named xload in both the differentiator and the threshold stage was drawn
   into whichever block came first, and the second block broke when the top
   cell sourced both scripts. Every block now names its devices with its own
   prefix (photo_, dif_, ftc_, ota_, bias_).

MIM plates at abutting block edges
   The photoreceptor's vfb island on metal3 sits 0.48 um from its right edge
   and the differentiator's plates run to both of its side edges, so with the
   two blocks abutted Magic found 14 capm.11 errors (a MIM within 1.34 um of
   unrelated metal3). The blocks sit 2 um apart, and that gap carries the vpr
   wire and the vfb to fb jumper.

Tap distance at the threshold mirror
   The threshold stage's xmirror was more than 15 um from a p-tap, which
   Magic's full rules flag as LU.2. A small p-tap now sits beside it.

Implant neck in the threshold stage
   Magic's GDS writer merged xmirror's n-implant with that of the top n-tap
   into a 0.30 um neck, narrowed by xsource's p-implant, and KLayout's deck
   flagged nsdm.2. The tap starts further right.

