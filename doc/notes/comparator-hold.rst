==================================================
Comparator: holding the bit after ready has risen
==================================================

1 Question
==========

The note on the modulator's time step found one period, at trtol = 3,
where the comparator raised ready on bit 1 and the latch fell over to 0
about 750 ns later, still in phase 2. That run's decision was already an
integration error, but it raised the question whether a latched state is
held against a large input of the other sign. Requirement: once ready has
risen, q must not change until the next precharge (clkc falling).

2 Hold case
===========

comparator_decision gained two periods (22 and 23) after its sweep. In
each, the comparator decides near its threshold, and 100 ns after the
evaluate edge (after any ready that meets the 50 ns of comparator_ready)
the level source steps by about 300 mV to the other side. out2 follows
through ota2 and the network with its 70 ns time constant and stays there
for the remaining 1.85 us of phase 2.

- Period 22: -0.1 mV, read as 0, then +300 mV.
- Period 23: +10 mV, read as 1, then -300 mV. The level is first taken to
  -300 mV early in phase 1, so that 10 mV follows a large level of the
  other sign, as in the sweep.

The threshold of the comparator does not lie at 0: the sweep reads every
positive level from 0.1 to 3 mV as 0 and 10 mV as 1 at tt, ss and ff,
in line with the 5 to 7 mV threshold in the note on the decision time
(wrong_decisions counts only levels of 19.9 mV and more). -0.1 mV and
10 mV are therefore the sweep's levels nearest the threshold that give a
known bit, and 10 mV gives the slowest decision of the sweep at tt (2.07 ns).
A first try with +0.1 mV for bit 1 read 0 and could not test anything.

hold_changes counts the cases in which q or qb crossed vdd/2 between the
rise of ready and the fall of clkc. A case counts as measured only if
ready rose before the step, the bit opposes the step, and out2 - vcm ended
at least 250 mV on the step's side. A case that is not measured counts as a
change, and hold_unmeasured says how many there were, so the run fails
instead of reading 0. The run is not voided, so the planted fault with the
swapped ready gate, which has no ready on a bit of 0, still reads as a
missed comparator_ready (ready_ns = 11720.8 ns, undecided = 14 at tt),
not as a crash. The two periods add 4.3 us to the 86 us transient. A run at tt
took 37 s, as before.

3 Results
=========

``signoff sim signoff/modulator.toml comparator_decision --corner C --out
build/helper_comparator/C`` for C = tt, ss, ff (schematic, trtol = 1):

====================  =====  =====  =====  ====
Figure                tt     ss     ff     Unit
====================  =====  =====  =====  ====
hold_changes          0      0      0
hold_unmeasured       0      0      0
ready_ns              2.07   5.597  1.38   ns
undecided             0      0      0
wrong_decisions       0      0      0
stale_bits            0      0      0
kickback_mv           10.6   8.0    12.8   mV
idd_ua                0.014  0.011  0.110  uA
====================  =====  =====  =====  ====

The figures of the sweep are those before the change. The circuit was not
changed.

In copies of these runs with the comparator's nodes saved, the losing
StrongARM output stayed within 5 mV of vdd and the set or reset that was
not asserted stayed below 2.5 mV, from ready to the end of phase 2, at all
three corners. With the step moved to 15 to 18 ns after the evaluate
edge, the figures were the same. Once regeneration has ended, the winning
output holds the other side's pull-up on and its pull-down off, so the
input pair cannot reach the losing output, and the SR latch sees no set or
reset. The flip seen at trtol = 3 belongs with that run's wrong decision,
not with the circuit.
