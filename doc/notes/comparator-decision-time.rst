=====================================
Comparator: undecided periods in loop
=====================================

1 Failure
=========

In modulator_dc at tt the first comparator did not decide in 13 to 27 of
568 periods, always with out2 - vcm between about 9 and 22 mV. outa and outb
sat near 1.0 V for the whole of phase 2, ready stayed low, and A's reference
packet was lost. A 100-period copy of the level -0.15 run showed 5 such
periods and reproduced the cause.

2 Cause
=======

The tail switch was a 0.42 um by 4 um device, and the tail node floated in
precharge. At the default trtol of modulator_dc, ngspice crossed the clock
edges in steps of about 1 ns. As the long switch turned off in such a step,
the floating tail was driven to about 8 V, where nothing could discharge it. This
is an integration artifact, but its effect was real in the run. When the tail
fell from 8 V at the evaluate edge, the input pair kicked out2 down by about
20 mV, so an input of 9 to 22 mV changed sign during the decision and the
current-starved latch was left near balance. Trapezoidal steps that are long
against the regeneration time turn the unstable balance into an alternation
that neither grows nor decays, and the latch held it until the next reset.

The same 100 periods run with trtol = 1 had 7 periods between 9.6 and 23 mV
and no undecided one, with a worst clock-to-ready time of 3.7 ns.

3 Fix
=====

The tail node is now reset to vdd with the other inner nodes, so no node of
the comparator floats in either phase. The tail switch is 0.42 um by 1 um,
and the worst clock-to-ready time is 1.2 to 5.9 ns over the corners and
crossings (1.2 to 5.6 ns before ota2 carried its 0.1 pF load). This length was chosen in 100-period copies of the loop at the
default trtol. With a switch 1 um wide and 0.15 um long, ngspice stepped over
whole decisions, the latch settled either way, and the loop lost control.
With 2 um and 4 um lengths, near-balanced latches chattered again, for 43 ns
once in 104 periods at 2 um, and at 4 um for more than 20 ns 11 times, 7 of
them for the whole phase.

The input pair is the smallest device of the kit (0.42 um by 0.15 um),
because out2 offered about 50 fF at 100 to 300 MHz in phase 2, when only
Ci2 faces vg2. Longer pairs kicked out2 by 16 mV (0.3 um) and 23 mV
(0.5 um) before the decision. ota2's 0.1 pF load has since raised that
capacitance to about 0.15 pF (note 'Comparator: kickback offset').

4 Results
=========

comparator_decision was rewritten for this case. inp is driven by ota2 with
the bias cell, inside integrator2_network held in phase 2, and the
difference is swept from 0.1 mV to 300 mV of both signs, each small level
following a large one of the other sign. The figures before and after the
fix are given below (schematic, trtol = 1 in the bench).

====================  ======  =====  =====  ====  ============
Figure                Corner  First  Fixed  Unit  Limit
====================  ======  =====  =====  ====  ============
ready_ns              tt      3.33   2.07   ns    50
ready_ns              ss      5.43   5.60   ns    50
ready_ns              ff      2.61   1.38   ns    50
undecided             all     0      0            0
wrong_decisions       all     0      0            0
stale_bits            all     0      0            0
kickback_mv           tt      21.2   10.6   mV
kickback_mv           ss      16.1   8.0    mV
kickback_mv           ff      25.2   12.8   mV
kickback_decision_mv  tt      14.6   10.4   mV
kickback_decision_mv  ss      13.2   7.9    mV
kickback_decision_mv  ff      15.3   12.4   mV
idd_ua                tt      0.014  0.014  uA    0.3
idd_ua                ff      0.101  0.110  uA    0.3
====================  ======  =====  =====  ====  ============

kickback_mv is the largest move of out2 - vcm within 50 ns of the evaluate
edge, and kickback_decision_mv the largest before ready rises.

With the accurate time step the first comparator also decides every level,
so the bench alone does not show the failure. Run with the step control of
modulator_dc, the first comparator raised ready on a stale bit in 3 of 20
decisions at tt, and the tail reached 7.2 V. The fixed comparator gave the
same bits at both settings at tt.

At the crossings the fixed comparator read a worst ready_ns of 4.52
(ss_hot_low), 2.15 (ff_hot_low), 1.18 (ff_cold_high), 5.57 (ss_passive_low)
and 1.41 (ff_passive_high), with no undecided or wrong decision and a
kickback of 7.9 to 12.9 mV. The decision threshold, swept in 1 mV steps,
lies between 5 and 7 mV at tt, ss and ff. With ideal inputs bisected to
within 1 nV of the threshold at tt, ss and three crossings, ready rose within
9.3 ns (at ss), and the losing output never fell below 0.77 V. That is 0.1 V
above the trip point of the set and reset inverters at ss (0.68 V), so set
and reset never rise together.

modulator_dc at tt and level -0.15 read an error of 0.025% (0.43% with the
first comparator) and 24.2 uW. Every one of its 576 periods delivered A's
reference packet. The sum of out1 at the ends of phases 1 and 2, which steps
by 2 a Vref (114 mV) with the bit and by half that when the reference part of
A's packet is missing, stayed within 1.5 mV of its value for the bit in
every period.

5 Open points
=============

modulator_dc still integrates the comparator with the default trtol. In the
100-period copy, 4 of 104 decisions above 20 mV came out wrong at tt and 6 at
ff, while trtol = 1 gave none at tt. ready rose in every period at both
settings. trtol = 1 in modulator_dc would remove these wrong bits, at about
three times the run time of the copy.

The minimum input pair has a large random offset. A pair of these devices
at 5 uA showed a Vgs spread of 31 mV rms over 20 mismatch seeds, against
19 mV for the 0.42 um by 0.5 um pair of the first cut. No mismatch run of
the comparator has been made.
